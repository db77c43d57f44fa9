# Grismo

Grismo is a Python library of matched analog layout cells for the 3.3 V thick-oxide devices of the IHP SG13G2 kit (sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd). Several chips share one set of cells, so every cell is generated from a parameter object, and its GDS, SPICE schematic and LEF abstract are all written from that one object. The library exists for one block, the fully balanced differential difference gain amplifier (DDGA) of the paper "Differential Difference Gain Amplifier (DDGA) and Its Applications", which is built from these cells in a later release.

Release 0.1 is the set of primitives. This version holds its first cell, the common-centroid differential pair, at three sizes.

## Set-up

You need this machine's tools on PATH (KLayout, ngspice, Magic, netgen and `signoff`), the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 as `python3` with numpy and the `klayout` module. Two commands set up and check the project:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, builds every view of every cell under `build/`, and prints the typical-corner pair bench on the schematics |
| `make test` | Installs the Python packages and runs the unit tests with pytest |

`make` installs gdstk, scipy and pytest from PyPI with pip. Every package that the plan names is served by the registry, so no substitute is used.

The other targets are listed below.

| Target | What it does |
|---|---|
| `make views` | Writes `build/gds/CELL.gds`, `build/cells/CELL.spice` and `build/lef/CELL.lef` for every cell of the catalogue |
| `make netlists` | Writes the same views and also the committed copies in `cells/` and `lef/`; run it after you change a generator, and commit the result |
| `make signoff` | Builds the views and runs `signoff run signoff/primitives.toml` |
| `make clean` | Removes `build/` |

## Sign-off

Sign-off is the machine's `signoff` command, a tool that this project needs and does not ship. It runs the kit's DRC deck, LVS with Magic and netgen, extraction, the LEF check, the comparison of committed and rebuilt views, and the benches of the specification at every corner on the extracted netlists. The specification is the locked file `signoff/primitives.limits.toml`.

Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything which failed is an open item in `signoff/pending`, the one list of what is not built or not met. `.ci/run` prints that list on every run.

## Using a generator

A generator takes a parameter object and returns a `Cell` that holds the GDS library, the labelled ports and the schematic devices. You write the views from it like this:

```python
from grismo import lef, netlist
from grismo.layout.pair import PORTS, diffpair
from grismo.params import DiffPair, Mos

device = Mos("sg13_hv_nmos", w=2.0, l=0.5)
pair = diffpair(DiffPair("my_pair", device, rows=("ABBA", "BAAB")))
pair.write_gds("my_pair.gds")
spice = netlist.subcircuit(pair, PORTS)
```

Lengths are in um and must lie on the 5 nm grid. Each string of `rows` is one row of fingers, A and B, and the two groups must have one centroid. A parameter object refuses an off-grid length, a width or length under the model's minimum (sg13_hv_nmos 0.3 um by 0.45 um, sg13_hv_pmos 0.3 um by 0.4 um), an unknown model, a row with unequal A and B counts, and a pattern whose A and B centroids differ. The error names the parameter.

The kit's MOS devices come from its PCells in KLayout. The first build collects every distinct device that the requested cells need, exports them all in one KLayout process into `build/devices/`, named by a hash of their parameters, and later builds reuse them.

## Cells

### Differential pair

`diffpair_n_s`, `diffpair_n_m` and `diffpair_n_l` are common-centroid pairs of sg13_hv_nmos fingers, 2 um wide and 0.5 um long. Each finger is a separate device, so that every finger sees the same surroundings. Every row has one dummy finger at each end, with its gate, source and drain on the bulk. A p+ guard ring surrounds the cell at 1 um from the wiring.

| Cell | Fingers a side | Rows | Size (um) |
|---|---|---|---|
| `diffpair_n_s` | 2 | ABBA | 12.48 x 9.97 |
| `diffpair_n_m` | 4 | ABBA / BAAB | 15.12 x 17.28 |
| `diffpair_n_l` | 8 | ABBAABBA / BAABBAAB | 21.12 x 17.28 |

| Port | Layer | Function |
|---|---|---|
| `da`, `db` | Metal2 | Drains of A and B |
| `ga`, `gb` | Metal2 | Gates of A and B |
| `s` | Metal2 | Common source (tail) |
| `b` | Metal1 | Bulk, the guard ring |

Above each row run the two gate tracks on Metal2, and below it a channel of four Metal2 tracks (`s`, `da`, `db`, `b`). Every drain and source strip crosses the whole channel and every gate line reaches the top track, so A and B have the same wiring length and the same number of vias. In a cell of two rows, the tracks of the rows are joined by Metal1 lines beside the array, A on the left and B on the right at the same distance.

### Benches

Each bench holds its pairs' drains at vdd / 2, sets the gate common mode at vdd / 2 and draws a 20 uA tail from an ideal source in the bench.

| Bench | Rows | What it measures |
|---|---|---|
| `pair` | pair_offset, pair_mismatch_s, _m, _l | The differential input at which the two drain currents are equal, once a size, absolute in uV and signed in mV |
| `pair_gm` | pair_gm_slope | The slope gm of `diffpair_n_s` over the swing |

### Results

These figures come from `signoff run signoff/primitives.toml` at commit 99c4809, on the netlists that Magic extracted with wiring resistance. The systematic offset is the locked row pair_offset, at most 100 uV at every corner. The random offset is a characterisation row with no limit, from 40 mismatch samples with fixed seeds at tt.

| Cell | Systematic offset, worst | Corner | Random offset, mean | Random offset, 3 sigma | 3 sigma from Pelgrom's law |
|---|---|---|---|---|---|
| `diffpair_n_s` | 2.04 uV | ss_hot | 1.50 mV | 19.5 mV | 21.0 mV |
| `diffpair_n_m` | 2.05 uV | ss_hot | -0.02 mV | 14.3 mV | 14.8 mV |
| `diffpair_n_l` | 0.011 uV | ff_cold | -0.37 mV | 8.6 mV | 10.5 mV |

The systematic offset comes from the resistance of the wiring alone, because A and B fingers are the same device. The last column assumes the plan's threshold mismatch of 7 mV um for one sg13_hv_nmos device, so that 3 sigma = 3 x sqrt(2) x 7 mV um / sqrt(W L), with W the total width of one side and L = 0.5 um. With 40 samples a 3-sigma figure is known to about 11 %, and the three sizes scale with the inverse square root of the area as they should.

The bench `pair_gm` reads the gm of `diffpair_n_s` at a 20 uA tail as the slope di/dvd over -50 to +50 mV. Its largest deviation from the value at balance is 6.06 % at tt, 3.47 % at ss_hot and 9.95 % at ff_cold. The study *Slope and ratio gm of the small pair* compares it with the ratio i / vd.

## Repository

| Path | Contents |
|---|---|
| `grismo/params.py` | Parameter objects |
| `grismo/layout/` | Device export, guard ring, pair generator, the kit's rule numbers |
| `grismo/netlist.py`, `grismo/lef.py` | SPICE and LEF writers |
| `grismo/cells.py` | The catalogue of cells and their parameters |
| `cells/`, `lef/` | Generated schematics and LEF views, committed |
| `benches/` | ngspice benches of the specification |
| `signoff/` | Sign-off configuration, the locked limits, and `pending` |
| `tests/` | pytest tests |
| `doc/` | The design review and studies |
