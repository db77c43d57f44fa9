# Grismo

Grismo is a Python library of matched analog layout cells for the 3.3 V thick-oxide devices of the IHP SG13G2 kit (sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd). Several chips share one set of cells, so every cell is generated from a parameter object, and its GDS, SPICE schematic and LEF abstract are all written from that one object. The library exists for one block, the fully balanced differential difference gain amplifier (DDGA) of the paper "Differential Difference Gain Amplifier (DDGA) and Its Applications", which is built from these cells in a later release.

Release 0.1 is the set of primitives. This version holds five of them, each at three sizes: the common-centroid differential pair, the interdigitated current mirror, the matched MOS array, the guard ring and the cap_cmim capacitor array. Two checks of the project's own read every built cell. The geometric check finds its centroids, dummies and guard ring, and the rule check measures two of the kit's rules, LU.b and the space beside wide metal. Release 0.2 has begun with the sizing of the DDGA as code and the DDGA's generated netlists, described under Sizing of the DDGA and Netlists of the DDGA.

## Set-up

You need this machine's tools on PATH (KLayout, ngspice, Magic, netgen and `signoff`), the IHP SG13G2 kit under `$PDK_ROOT`, and a Python of 3.11 or later that has numpy and the `klayout` module. Two commands set up and check the project:

| Command | What it does |
|---|---|
| `make` | Makes the project's Python environment, builds every view of every cell under `build/`, runs the sizing, and prints the typical-corner benches on the schematics |
| `make test` | Makes the project's Python environment and runs the unit tests and the README's examples with pytest |

Every target runs the Python of the project's environment, the virtual environment `.venv` at the root of the clone. The first `make` makes it on a base Python, the first of `$PYTHON_EXE`, `python3` and `/usr/bin/python3` that imports numpy and `klayout.db` and has the `venv` module. When none does, `make` stops and names each Python that it tried and what that Python lacked. You name the base yourself with `make PYTHON=/path/to/python3`, which also replaces an environment that was made on another base.

The environment is made with `--system-site-packages`, so that the base's numpy and `klayout` module stay visible in it. A base that is itself a virtual environment, as `/opt/eda/bin/python3` is on this machine, passes on the site-packages of its own base and not its own, so the environment also reads the base's folders through the file `grismo-base.pth` in its site-packages. `make` then installs gdstk, scipy and pytest from PyPI with pip into the environment, and grismo itself in editable mode, so that a change to the sources takes effect without another install. Nothing is installed into the base, so the set-up also works where pip refuses a system install ("externally-managed-environment"). Every package that the plan names is served by the registry, so no substitute is used.

`make clean` keeps the environment. To make it again from the start, remove `.venv` and run `make`.

To run the examples below, or a script of your own, from a folder outside the clone, you activate the environment or call its Python:

```sh
source /path/to/grismo/.venv/bin/activate
python my_script.py
```

```sh
/path/to/grismo/.venv/bin/python my_script.py
```

The devices that a generator exports go to the clone's `build/devices/`, wherever the script runs.

The other targets are listed below.

| Target | What it does |
|---|---|
| `make views` | Writes `build/gds/CELL.gds`, `build/cells/CELL.spice` and `build/lef/CELL.lef` for every cell of the catalogue, and the DDGA's netlists in `build/cells/` |
| `make netlists` | Writes the same views and also the committed copies in `cells/` and `lef/`; run it after you change a generator or a size of the sizing, and commit the result |
| `make fingers` | Writes `build/fingers/ddga.spice` and `build/fingers/fcs_a.spice`, flat copies of the DDGA and of cell A with each finger its own device and the row-end dummies, as an extraction of the layout will hold them |
| `make operating-point` | Runs the DDGA's committed schematic at tt with every IB at 20 uA in ngspice, and prints its operating point |
| `make check-geometry` | Builds the views and runs the geometric check on every cell of the catalogue |
| `make check-rules` | Builds the views and runs the rule check on every cell of the catalogue |
| `make summary` | Builds the views and runs the `pair`, `mirror`, `array` and `cap` benches at tt on the schematics with `signoff sim`, as the last step of `make` |
| `make signoff` | Builds the views and runs `signoff run signoff/primitives.toml` and `signoff run signoff/ddga.toml` |
| `make signoff-fingers` | Writes the finger copy and runs `signoff run signoff/ddga.toml` on the schematic and on the copy, outside CI, and prints each bench's run time and each row's figure on both |
| `make crossings` | Builds the views and runs, outside CI, the primitives' benches of the locked rows on the extracted netlists and the DDGA's cm bench on its schematic once at each crossing, and fails when a figure misses its limit or a run fails |
| `make mc-corners` | Builds the views and runs the DDGA's mismatch rows with 40 samples at ss_hot, ff_cold and the cold crossing on the schematic, outside CI, and writes the worst corner of each row |
| `make mc500` | Builds the views and runs the DDGA's mismatch rows with 500 samples at tt and at the worst corner of each row from `make mc-corners`, outside CI, beside the CI's 40 samples at tt |
| `make mc-split` | Splits the variance of each mismatch row of the DDGA by device group at tt and the row's worst IB, outside CI, and prints each group's sigma and share beside the whole. `SAMPLES=N` and `SEED=N` set the samples of each run (200 by default) and the seed (1 by default) |
| `make tables` | Sweeps the kit's devices and runs the mismatch Monte Carlo in ngspice, and writes the sizing tables in `grismo/sizing/tables/` |
| `make sizing` | Prints the sizing of the FCS cell and the common-mode loop from the committed tables, and fails when a figure misses its limit |
| `make sizing-search` | Ranks a grid of mirror units, steering pairs and sense amplifiers, and fails when its pick is not the sizes in the code |
| `make setup` | Makes the project's Python environment and installs the packages into it, which every other target does first |
| `make clean` | Removes `build/` and keeps `.venv` |
| `make TARGET JOBS=N` | Gives each `signoff` call of the target N cores (`signoff -j N`). The default is half of the cores that `nproc` counts, at least 1, so that `make` leaves cores free. A JOBS that is not a positive whole number is refused before any target runs. `make tables` and `make sizing-search` run JOBS ngspice sweeps or candidates at a time |
| `make mc500 SAMPLES=N SEED=S` | Sets the sample count and the seed of `make mc500` and `make mc-corners`. A SAMPLES or SEED that is not a positive whole number is refused before any target runs |

## Sign-off

Sign-off is the machine's `signoff` command, a tool that this project needs and does not ship. It runs the kit's DRC deck, LVS with Magic and netgen, extraction, the LEF check, the comparison of committed and rebuilt views, and the benches of the specification at every corner on the extracted netlists. The specification is the locked file `signoff/primitives.limits.toml`.

Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything which failed is an open item in `signoff/pending`, the one list of what is not built or not met. `.ci/run` runs the tests, builds the views, runs the geometric check, the rule check, the sizing, `signoff run signoff/primitives.toml` and `signoff run signoff/ddga.toml`, and prints that list on every run.

## Using a generator

A generator takes a parameter object and returns a `Cell` that holds the GDS library, the labelled ports and the schematic devices. You run the examples of this section from any folder with the environment's Python, as Set-up describes. `tests/test_examples.py` runs each python block of this README alone, as a script in a temporary folder outside the clone. You write the views from a cell like this:

```python
from grismo import lef, netlist
from grismo.layout.pair import PORTS, diffpair
from grismo.params import DiffPair, Mos

device = Mos("sg13_hv_nmos", w=2.0, l=0.5)
pair = diffpair(DiffPair("my_pair", device, rows=("ABBA", "BAAB")))
pair.write_gds("my_pair.gds")
spice = netlist.subcircuit(pair, PORTS)
```

Lengths are in um and must lie on the 5 nm grid. Each string of `rows` is one row of fingers, A and B, and the two groups must have one centroid. The mirror and the array work the same way:

```python
from grismo import netlist
from grismo.layout.array import mosarray, ports
from grismo.layout.mirror import mirror
from grismo.params import Mirror, Mos, MosArray

bias = mirror(Mirror("my_mirror", Mos("sg13_hv_nmos", w=6.0, l=2.0), reference_units=2, ratio=3))
array_params = MosArray("my_array", Mos("sg13_hv_pmos", w=4.0, l=1.0), rows=4, columns=4, groups=2)
array = mosarray(array_params)
spice = netlist.subcircuit(array, ports(array_params))
```

A `Mirror` places its reference and output units in one row, symmetric about the middle, so that both groups have one centroid. A `MosArray` deals its units to the groups so that each unit and its reflection through the centre belong to the same group. You read the pattern that was chosen from `params.row` or `params.pattern`.

A capacitor array takes the number of active rows and columns and the side of a square unit in um:

```python
from grismo import netlist
from grismo.layout.capacitor import PORTS, caparray
from grismo.params import CapArray

caps = caparray(CapArray("my_caps", rows=4, columns=6, unit=10.0))
spice = netlist.subcircuit(caps, PORTS)
```

Only the three catalogue arrays are signed off. Arrays of 7, 7.5, 8.3, 10, 13 and 21 um units, this example among them, passed the kit's DRC and LVS in `signoff run --only drc,lvs` on a trial configuration kept under `build/` at commit aa5f47a. Nothing else was run on them.

A parameter object refuses each of these with a `ValueError` that names the parameter and, for a bound, gives the bound:

| Input | Parameter named |
|---|---|
| A length that is not an int, a float or a numpy number (a string such as `"2.0"`, a bool, `None`), a length that is infinite or NaN, or one off the 5 nm grid | `w`, `l`, `ring_space`, `width`, `height` or `unit` |
| A width or length under the model's minimum (sg13_hv_nmos 0.3 um by 0.45 um, sg13_hv_pmos 0.3 um by 0.4 um), or over 10 um, the top of the valid range that the kit states for both models | `w` or `l` |
| A device model that is not one of these two names | `model` |
| A device that is not a `Mos` | `device` |
| A name that is not a string of ASCII letters, digits and underscores | `name` |
| A count that is not an integer (a float such as 1.5 or 2.0, a string, a bool), or a count under 1 | `dummies`, `reference_units`, `rows`, `columns` or `groups` |
| More than 4 dummies at each row end | `dummies` |
| A pair of more than 16 rows, or of rows that hold more than 64 devices with their dummies | `rows` |
| A pair row with unequal A and B counts, or A and B on different centroids | `rows` |
| A mirror ratio that is not a finite number, a ratio that needs a fractional number of output units, or a ratio of zero or less | `ratio` |
| A mirror row of more than 64 devices, reference and output units and dummies together | `ratio`, or `reference_units` when the reference units and dummies leave no room for an output unit |
| An odd number of reference units with an odd number of output units, which can't share a centroid in one row | `reference_units` |
| An array of more than 14 rows or 62 columns of units, which its ring of dummy units makes 16 rows of 64 devices | `rows` or `columns` |
| Array groups that can't share the units equally, or groups of an odd number of units | `groups` |
| A ring kind other than `p` or `n` | `kind` |
| An n ring inside narrower than 0.22 um, the space that rule M1.e asks across the ring's Metal1 | `width` or `height` |
| An n ring inside of less than 0.15 um2, the area that rule Act.e asks inside the ring's Activ | `width, height` |
| A p ring inside narrower than 0.37 um, which leaves less than the 0.31 um of rule pSD.b across the pSD opening, since the pSD reaches 0.03 um (pSD.c1) inside the ring | `width` or `height` |
| A p ring whose pSD opening is less than 0.25 um2 (rule pSD.l), which is (width - 0.06 um) x (height - 0.06 um) | `width, height` |
| A ring inside wider than 1 mm, a bound of the project's | `width` or `height` |
| A pair, mirror or array whose guard ring lies less than 0.22 um from its drawing, the space that rule M1.e asks beside the ring's Metal1 | `ring_space` |
| A capacitor array with an odd number of rows, which can't split each column into a lower and an upper half | `rows` |
| A capacitor array with an odd number of columns, which puts A in the lower half of one column more than B, so that the groups' centroids differ in height | `columns` |
| A capacitor array of more than 14 rows or 14 columns of units, which its ring of dummy units makes 16 units a side, about 1.2 mm at 75 um units | `rows` or `columns` |
| A capacitor unit under 7 um or over 75 um (rule MIM.g) | `unit` |

The least ring space, 0.22 um, passed the kit's DRC and LVS on all nine MOS primitives in `signoff run --only drc,lvs` on a trial configuration kept under `build/`, at commit 48ce388. At 0.12 um the same cells failed rule M1.b between the ring and the dummies' via pads, at commit 13d2c31.

The least ring insides, an n ring of 0.22 x 0.685 um and of 0.39 x 0.39 um and a p ring of 0.87 x 0.37 um and of 0.56 x 0.56 um, passed the kit's DRC in `signoff run --only drc,lvs` on a trial configuration kept under `build/`, at commit debfedc, and so did a 1 mm n ring, a 1000 x 0.56 um p ring and a capacitor array of 14 x 14 units. The rings' LVS is refused, as for the catalogue rings, and the array's LVS passed. The project's rule check passed all seven. One grid step under each bound, drawn with the ring code of commit 9ed4c3d, the n ring failed Act.e and the p ring failed pSD.b or pSD.l in the kit's DRC. An n ring 0.215 um wide and 2 um high passed the kit's DRC, and the project's rule check found 0.215 um across its Metal1 under rule M1.e.

The kit's MOS and cap_cmim devices come from its PCells in KLayout. The first build collects every distinct device that the requested cells need, exports them all in one KLayout process into `build/devices/`, and keeps a SHA-256 digest beside each. A device is named by a hash of its parameters, the export script, the KLayout version and the files of the kit's SG13_dev PCell library, so that a new KLayout or a change to the kit's PCells exports every device again. Later builds reuse a device only when its file matches its digest, and export any other again in the same KLayout run, with a line that names the file.

A LEF view has a pin for each labelled port. Every other metal shape becomes an obstruction, written as the rectangles that make up the shape, so that the inside of a ring stays free for routing.

## Cells

### Differential pair

`diffpair_n_s`, `diffpair_n_m` and `diffpair_n_l` are common-centroid pairs of sg13_hv_nmos fingers, 2 um wide and 0.5 um long. Each finger is a separate device, so that every finger sees the same surroundings. Every row has one dummy finger at each end, with its gate, source and drain on the bulk. A p+ guard ring surrounds the cell at 1 um from the wiring.

| Cell | Fingers a side | Devices (active + dummy) | Rows | Size (um) |
|---|---|---|---|---|
| `diffpair_n_s` | 2 | 4 + 2 | ABBA | 13.24 x 11.88 |
| `diffpair_n_m` | 4 | 8 + 4 | ABBA / BAAB | 15.12 x 20.10 |
| `diffpair_n_l` | 8 | 16 + 4 | ABBAABBA / BAABBAAB | 21.12 x 20.10 |

| Port | Layer | Function |
|---|---|---|
| `da`, `db` | Metal2 | Drains of A and B |
| `ga`, `gb` | Metal2 | Gates of A and B |
| `s` | Metal1 | Common source (tail), the source joins on both sides |
| `b` | Metal1 | Bulk, the guard ring |

The wiring of B is the mirror image of the wiring of A about the row. Each finger of A has its gate contact above the row, and its drain and gate lines run up to the Metal2 tracks `da` and `ga`, beyond a source track `s` next to the row. Each finger of B has its gate contact below the row and runs down to `db` and `gb`, beyond a second source track. Both drains therefore lie beside a source track, their vias sit at the same distance from the devices, and A and B have the same wiring length and number of vias. The source line of every finger runs to both source tracks, so that A and B see one source network. At commit 13d2c31, where each source line ran to its own side only, the extracted `mirror_n_l` read a ratio error of 1.38 % at tt, because the output current returned to the port through the joins. A bulk track `b`, which ties the dummies to the guard ring, runs above the first row, between the rows and below the last. The two source tracks of each row are joined by Metal1 bars on both sides of the array, and both bars are labelled as the port `s`, so that the tail can be wired to either side alike. Magic's extraction takes one of the two labels as the port's point. In a cell of two rows, the drain and gate tracks of the rows are joined by Metal1 bars beside the array, A on the left and B on the right at the same distance.

### Current mirror

`mirror_n_s`, `mirror_n_m` and `mirror_n_l` are NMOS current mirrors of sg13_hv_nmos units, 6 um wide and 2 um long, one device a unit. The reference (R) and output (O) units share one row, placed symmetrically about its middle so that both groups have one centroid, with a dummy unit at each end and a p+ guard ring at 1 um. The reference units are diode-connected inside the cell, so the port `in` is both their drains and every gate. As in the pair, the reference units are wired above the row (`in` and a gate track) and the output units below it (`out` and a gate track), every unit's source runs to the source tracks on both sides of the row, and the source and gate tracks are joined on both sides.

The unit is meant for 5 to 80 uA. Its gate voltage and its gm / ID at 20 uA are characterisation rows of the `mirror` bench, given under Results. The 2 um length keeps the output resistance high and the gm / ID low, which sets the random error.

| Cell | Ratio | Units (reference + output) | Devices (active + dummy) | Row | Size (um) |
|---|---|---|---|---|---|
| `mirror_n_s` | 1 : 1 | 2 + 2 | 4 + 2 | ORRO | 23.18 x 15.88 |
| `mirror_n_m` | 1 : 2 | 2 + 4 | 6 + 2 | OROORO | 29.18 x 15.88 |
| `mirror_n_l` | 1 : 4 | 2 + 8 | 10 + 2 | OOROOOOROO | 41.18 x 15.88 |

| Port | Layer | Function |
|---|---|---|
| `in` | Metal2 | Reference current input, the reference drains and all gates |
| `out` | Metal2 | Output drains |
| `s` | Metal2 | Common source |
| `b` | Metal1 | Bulk, the guard ring |

### MOS array

`mosarray_p_s`, `mosarray_p_m` and `mosarray_p_l` are arrays of sg13_hv_pmos units, 4 um wide and 1 um long, in one n-well, with a common gate and source and one drain port a group. The groups are dealt out so that every unit and its reflection through the array's centre belong to the same group, which puts all group centroids on the centre. A ring of dummy units surrounds the active units, and an n-well ring, 1 um wide, ties the well.

| Cell | Units | Groups | Devices (active + dummy) | Pattern (rows) | Size (um) |
|---|---|---|---|---|---|
| `mosarray_p_s` | 2 x 4 | 2 | 8 + 16 | ABAB / BABA | 20.28 x 37.36 |
| `mosarray_p_m` | 4 x 4 | 4 | 16 + 20 | ABCD / CDAB / BADC / DCBA | 22.16 x 63.40 |
| `mosarray_p_l` | 4 x 8 | 4 | 32 + 28 | ABCDABCD / CDABCDAB / BADCBADC / DCBADCBA | 30.16 x 63.40 |

| Port | Layer | Function |
|---|---|---|
| `g` | Metal2 | Common gate |
| `s` | Metal2 | Common source |
| `da`, `db`, `dc`, `dd` | Metal2 | Drain of each group (`da` and `db` only in `mosarray_p_s`) |
| `b` | Metal1 | The n-well, through its ring |

Groups A and C are wired above each row and groups B and D below it, each beside a source track, and every unit's source runs to both source tracks. The two drain tracks on a side change places from one row to the next, so that over the rows every group's vias lie as near the devices as every other group's. Every drain is joined on both sides of the array, in opposite slot orders on the left and the right, so that the two joins of each group lie at the same summed distance from the units, and every drain join has one length. The source and gate tracks are joined on both sides, nearer the array.

The n-well ring is drawn as Activ without pSD inside the NWell, 240 nm inside the well's edge (rule NW.e). It carries no nBuLay, and is made 1 um wide all the same so that a buried layer added later meets rule NBL.a.

### Guard ring

`ring_p_s`, `ring_p_m` and `ring_p_l` are p+ substrate rings (Activ, pSD, Cont and Metal1, 0.6 um wide), and `ring_n_s`, `ring_n_m` and `ring_n_l` are n-well rings (NWell, Activ, Cont and Metal1, 1 um wide). Each surrounds an empty inside of 10 x 10, 20 x 20 or 40 x 40 um. They come from the ring generator that draws the ring of every other primitive. The n-well ring is drawn as the kit's ntap1 is drawn, with Activ outside pSD as its n+ area. The kit uses its nSD layer only to block the n+ implant in other devices, so the ring carries no nSD.

| Cell | Kind | Inside (um) | Size (um) |
|---|---|---|---|
| `ring_p_s` | p+ substrate | 10 x 10 | 11.26 x 11.26 |
| `ring_p_m` | p+ substrate | 20 x 20 | 21.26 x 21.26 |
| `ring_p_l` | p+ substrate | 40 x 40 | 41.26 x 41.26 |
| `ring_n_s` | n-well | 10 x 10 | 12.48 x 12.48 |
| `ring_n_m` | n-well | 20 x 20 | 22.48 x 22.48 |
| `ring_n_l` | n-well | 40 x 40 | 42.48 x 42.48 |

| Port | Layer | Function |
|---|---|---|
| `b` | Metal1 | The ring, labelled on its bottom side |

You draw a ring of another size like this:

```python
from grismo.layout.ring import ring_cell
from grismo.params import GuardRing

ring = ring_cell(GuardRing("my_ring", "n", width=15.0, height=8.0))
```

The inside may be as small as the kit's rules allow and up to 1 mm a side. An n ring needs 0.22 um across and 0.15 um2 inside, and a p ring 0.37 um across and 0.25 um2 in its pSD opening. The table of refused inputs under Using a generator gives the rule behind each bound.

A ring has no device, so its schematic is an empty subcircuit with the one port `b`. `signoff`'s LVS refuses a cell whose schematic holds no device, so the LVS of the six rings stands open as a `tool:` row of `signoff/pending`. The geometric check stands in for it: it finds each ring closed in Activ and in Metal1, with the label `b` on its Metal1, and contacts joining the two loops along every side.

### Capacitor array

`capmim_s`, `capmim_m` and `capmim_l` are arrays of cap_cmim units, 7 x 7 um each, at a pitch of 8 um, in two groups A and B on one centroid. The kit's PCell places the top plate 350 nm inside a 7 um MIM but 40 nm outside a 10 um one, so the generator reads the plate from the unit and widens the space between units where rule TM1.b asks for it. A ring of dummy units surrounds the active units. The bottom plates of all units share one Metal5 sheet, which is the port `bottom`. The top plate of each dummy is tied to that sheet by a TopMetal1 bar and a TopVia1 beyond its MIM edge, so a dummy is a shorted unit on the `bottom` net.

Each column of active units is split into an upper and a lower half of one group each. Odd columns, counted from the left, hold A above B, and even columns B above A. Every column therefore holds as many A as B units, and the pattern is symmetric through its centre. A TopMetal2 strap, 2 um wide, runs over the units of each half and meets each unit's top plate with two TopVia2. The straps of the upper halves lead up to two buses above the array, and those of the lower halves down to two buses below it. Odd columns reach the inner bus directly, and even columns pass under it on a TopMetal1 jumper with a TopVia2 at each end. The lower half is the upper half mirrored, with A and B exchanged, so both groups have the same strap, bus and jumper lengths and the same number of vias. A vertical TopMetal2 line over the left dummy column joins the two A buses, and one over the right dummy column joins the two B buses. No strap passes over a unit of the other group, which a checkerboard pattern could not avoid.

| Cell | Active units | Devices (active + dummy) | Pattern (rows, top first) | Group capacitance at tt | Size (um) |
|---|---|---|---|---|---|
| `capmim_s` | 2 x 2 | 4 + 12 | AB / BA | 156.4 fF | 35.00 x 57.80 |
| `capmim_m` | 4 x 4 | 16 + 20 | ABAB / ABAB / BABA / BABA | 612.8 fF | 51.00 x 73.80 |
| `capmim_l` | 6 x 6 | 36 + 28 | ABABAB three times, then BABABA three times | 1370.4 fF | 67.00 x 89.80 |

| Port | Layer | Function |
|---|---|---|
| `top_a` | TopMetal2 | Top plates of group A, the vertical line on the left |
| `top_b` | TopMetal2 | Top plates of group B, the vertical line on the right |
| `bottom` | Metal5 | The shared bottom plates and the dummies, labelled in the sheet's lower left corner |

Use the top plates for the signal nodes and the bottom plate for ground or the low-impedance node, because the bottom plate carries the array's capacitance to the substrate. In Magic's extraction at commit ccd2198 that is 16.1, 29.2 and 46.0 fF for the three sizes, against 4.4, 7.3 and 10.2 fF from each group's top plates. The two groups also couple to each other by 5.7, 18.9 and 38.9 fF, which is 3.6, 3.1 and 2.8 % of a group's capacitance. A circuit that puts the two groups on different nodes sees that coupling. The extraction gives only the total, so its share between neighbouring top plates and the routing is not known.

## Geometric check

`make check-geometry` builds the views and runs `.venv/bin/python -m grismo.check.geometry` on the GDS of every cell of the catalogue. You can also name GDS files after the module. The check reads only the GDS and its labels. KLayout's netlist extractor finds each finger where GatPoly crosses Activ, and traces its gate and its two diffusions through Cont, Metal1, Via1 and Metal2 to the labelled nets. The check then judges three things. A cell without a finger but with MIM shapes is judged as a capacitor array, which is described after the table below.

| Item | Rule |
|---|---|
| Centroids | The active fingers fall into groups by their gate net and diffusion nets, written as `gate:diffusions` (for example `ga:da,s`). The area-weighted centroids of the gate areas of every two groups lie within 5 nm, one grid step. The worst pair is reported. |
| Dummies | A finger whose gate is on the ring's net, or on the one net of both its diffusions, is a dummy. The fingers are sorted into rows by the vertical extent of their gates, counted from the bottom, and the finger at each end of a row must be a dummy. |
| Guard ring | Activ and Metal1 each hold a closed loop whose inside holds the gate of every finger. The Activ loop is p+ (under pSD) or an n-well tie (in NWell and outside pSD), and the Metal1 loop carries a label. Both loops are rectangles, and along each side, corners and ends included, no stretch longer than 0.8 um (two contact pitches of the ring) lacks a contact that lies wholly inside both loops. The longest stretch is reported. |

A diode-connected finger, with its gate on one of its diffusions only, is an active finger, as the mirror's reference units are. Every terminal of a finger must reach exactly one label, and so must the ring's Metal1. Two labels on one net are taken as a short, because the groups can't be told apart then. Where two rings both surround the fingers, the inner one is the guard ring. The check prints each group's centroid and a table of the figures, and exits non-zero after a line `geometry: FAIL CELL: ...` that names the groups, the row or the ring's layer. A ring that is not a rectangle in Activ or in Metal1 fails, because the contact search reads rectangular rings only. A missing GDS, one that can't be read, or one without a label on Metal1, Metal2, Metal5, TopMetal1 or TopMetal2 fails too.

In a capacitor array, each MIM shape is a unit. Its top plate is traced through Vmim, TopMetal1, TopVia2 and TopMetal2, and its bottom plate is the Metal5 under it, which TopVia1 joins to TopMetal1. A unit whose top plate is on its bottom plate's net is a dummy, and the others fall into groups by their top plate net, written as `top:bottom` (for example `top_a:bottom`). The area-weighted centroids of the MIM areas of the two groups lie within 5 nm. The units are sorted into rows by their vertical extent and into columns by their horizontal extent, and the unit at each end of every row and every column must be a dummy, which asks for a closed ring of dummies. Each plate must reach one label, and a label that names two separate nets fails, so that two groups can't pass as one. There is no guard ring to find.

The geometric check in `.ci/run` on a clean clone at commit ccd2198 gave this table without its last column, and `make check-geometry` at commit ee1a54b gave the same. `python -m grismo.check.geometry` at commit 12c889d gave the same figures and the last column. Every cell passes, and the centroids of every cell coincide exactly. The column Devices counts the fingers or, in a capacitor array, the MIM units.

| Cell | Ring | Devices | Dummies | Rows | Groups | Worst centroid distance (nm) | Longest side stretch without a contact (um) |
|---|---|---|---|---|---|---|---|
| `diffpair_n_s` | p+ | 6 | 2 | 1 | 2 | 0 | 0.450 |
| `diffpair_n_m` | p+ | 12 | 4 | 2 | 2 | 0 | 0.560 |
| `diffpair_n_l` | p+ | 20 | 4 | 2 | 2 | 0 | 0.560 |
| `mirror_n_s` | p+ | 6 | 2 | 1 | 2 | 0 | 0.450 |
| `mirror_n_m` | p+ | 8 | 2 | 1 | 2 | 0 | 0.450 |
| `mirror_n_l` | p+ | 12 | 2 | 1 | 2 | 0 | 0.450 |
| `mosarray_p_s` | n-well | 24 | 16 | 4 | 2 | 0 | 0.580 |
| `mosarray_p_m` | n-well | 36 | 20 | 6 | 4 | 0 | 0.400 |
| `mosarray_p_l` | n-well | 60 | 28 | 6 | 4 | 0 | 0.400 |
| `ring_p_s`, `_m`, `_l` | p+ | 0 | 0 | 0 | 0 | none | 0.540 |
| `ring_n_s`, `_m`, `_l` | n-well | 0 | 0 | 0 | 0 | none | 0.540 |
| `capmim_s` | none | 16 | 12 | 4 | 2 | 0 | none |
| `capmim_m` | none | 36 | 20 | 6 | 2 | 0 | none |
| `capmim_l` | none | 64 | 28 | 8 | 2 | 0 | none |

The tests in `tests/test_geometry.py` run the check on layouts that `tests/cases/geometry_cases.py` draws: centroids 5 nm apart (pass) and 5.5 and 10 nm apart (fail), the worst of three groups with either group moved farther, a hand-calculated centroid of fingers of unequal width, ring gaps of 5 nm in Activ and in Metal1 (fail), rings of abutting and of overlapping pieces (pass), a p+ ring inside an n-well ring and the reverse, a finger outside the ring, the contacts of each side removed in turn (fail), a side with a stretch of 0.8 um without a contact (pass) and of 0.805 um (fail), unequal stretches on the left and right in both orders, a notched ring in Activ and in Metal1 (fail), a row end without a dummy at either end, an unlabelled gate, two labels on a drain net or on the ring, and a missing, a garbled and an unlabelled GDS. The tests in `tests/test_capacitor.py` do the same for capacitor arrays that `tests/cases/capacitor_cases.py` draws: one unit moved by 10 nm (5 nm, pass) and either group's unit moved by 11 nm (5.5 nm, fail), a hand-calculated centroid of units of unequal width, an active unit at a corner and at an edge of the ring, an unlabelled group and bottom plate, two labels on one group, and one label on both groups. They also measure each built array's routing from its GDS and find equal TopMetal1 and TopMetal2 areas and TopVia2 counts for both groups, and no TopMetal2 of one group over a unit of the other.

## Rule check

`make check-rules` builds the views and runs `.venv/bin/python -m grismo.check.rules` on the GDS of every cell of the catalogue. It measures two of the kit's rules on its own, with `klayout.db`, beside the kit's DRC deck that `signoff` runs.

| Rule | What is measured | Limit |
|---|---|---|
| LU.b | The greatest distance from any point of an N+ area outside a well (Activ outside pSD and NWell) to the nearest substrate tie (Activ under pSD, outside NWell, with at least one Cont) | 20 um |
| M1.e | The least space beside a Metal1 line wider than 0.3 um, over a parallel run above 1 um | 0.22 um |
| Mn.e | The same on Metal2 to Metal5, beside a line wider than 0.39 um | 0.24 um |
| M1.f, Mn.f | The same on Metal1 to Metal5, beside a line wider than 10 um over a run above 10 um | 0.6 um |
| TM2.bR | The same on TopMetal2, beside a line wider than 5 um over a run above 50 um | 5 um |

The wide part of a layer is what survives shrinking it by half the width and growing it back, so a line exactly as wide as the width is not wide. A space counts where an edge of the wide part faces a metal edge of the same layer, another shape or the same shape across a notch, and the run is the length over which the two edges overlap. Spaces are searched up to twice the limit. For LU.b the ties are grown by a polygon of 512 sides drawn inside a 20 um circle, and any N+ left over fails. The polygon falls short of the circle by at most 1.2 nm, so the check is strict by that much. The greatest distance is found to 1 nm by halving the radius. A cell with no N+ outside a well says that there was nothing to measure.

The check exits non-zero after a line `rules: FAIL CELL: ...` that names the rule and the place in um. A missing GDS, a file without a GDS header, one that KLayout can't read, one with two top cells or a database unit other than 1 nm fails too. `make check-rules` at commit ee1a54b gave this table; a dash means that nothing was measured.

| Cell | LU.b, greatest distance (um) | Mn.e, least space (um) | Other rules | Result |
|---|---|---|---|---|
| `diffpair_n_s` | 5.310 | 0.300 | none measured | pass |
| `diffpair_n_m`, `diffpair_n_l` | 6.310 | 0.300 | none measured | pass |
| `mirror_n_s`, `_m`, `_l` | 7.310 | 0.300 | none measured | pass |
| `mosarray_p_s`, `_m`, `_l` | no N+ outside a well | 0.300 | none measured | pass |
| `ring_p_*`, `ring_n_*` | no N+ outside a well | none measured | none measured | pass |
| `capmim_s`, `_m`, `_l` | no N+ outside a well | none measured | none measured | pass |

The Mn.e figure is the space between the 0.4 um Metal2 tracks, which are wide under Mn.e by 10 nm. No other rule found a wide line with a neighbour within twice its limit. The tests in `tests/test_rules.py` draw their layouts with `tests/cases/rules_cases.py`: N+ areas 19.99 um (pass) and 20.01 um (fail) from a tie, a hand-calculated corner distance of 19.992 um, two N+ areas and two neighbours of unequal distance drawn in both orders, an uncontacted p+ area and p+ inside a well, which are not ties, Metal1 spaces of 0.22 um (pass) and 0.215 um (fail) beside a 0.31 um line over a 1.01 um run, the same space over a run of exactly 1 um and beside a line of exactly 0.3 um (both pass), the limits of the other rules just met and just missed, a space and run checked against the drawn coordinates, and a missing, a garbled and a two-top-cell GDS.

## Faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, as a `[[fault]]` entry of `signoff/primitives.toml`. The views are built again from the patched copy with `make views`, and the fault is caught when the named check fails on the copy and passes on the project.

| Fault | What the patch does | Caught by |
|---|---|---|
| `ring_segment` | Deletes the right side of every guard ring, with its contacts | `make check-geometry`, which prints "is not one closed loop round every device" |
| `finger_off_centroid` | Swaps the last two active fingers of the first row of every pair (ABBA becomes ABAB), which moves one A and one B finger a pitch each | `make check-geometry`, which prints "centroids" (1500, 750 and 375 nm apart in the three pairs) |
| `pair_spacing` | Cuts the Activ space between fingers to 205 nm, under the 210 nm of rule Act.b. The spacing lives in `rows.py`, so the mirror and the array get it as well as the pair | The kit's DRC deck, on Act.b |
| `dummy_tie_open` | Leaves out the tie of the first dummy unit of every capacitor array, so that its top plate floats | `make check-geometry`, which prints "plate reaches no label" |

All four were caught in `signoff run signoff/primitives.toml`, as `.ci/run` ran it on a clean clone at commit ccd2198, and again in the run at commit ee1a54b on the mirrored layouts.

## Benches

Each bench is a plain ngspice deck that instantiates the cells by name. `signoff` runs it at every corner on the extracted netlists, and again with 40 mismatch samples at tt for the random rows.

| Bench | Rows | Set-up | What it measures |
|---|---|---|---|
| `pair` | pair_offset, pair_mismatch_s, _m, _l | Drains at vdd / 2, gate common mode at vdd / 2, 20 uA tail from the bench | The differential input at which the two drain currents are equal, once a size, absolute in uV and signed in mV |
| `pair_gm` | pair_gm_slope | As `pair`, `diffpair_n_s` only | The slope gm over the swing |
| `mirror` | mirror_error, mirror_mismatch_s, _m, _l, mirror_unit_vgs_low, _high | 20 uA a reference unit into `in`, `out` held at the voltage of `in` through a 0 V meter | The output current against the nominal ratio, once a size, absolute and signed in % |
| `array` | array_spread, array_mismatch_s, _m, _l, array_unit_vsg | Group A diode-connected at 20 uA a unit, every other drain held at its voltage through a 0 V meter | The largest deviation of a group current from the group mean, once a size, in %; the signed deviation of group B for the samples |
| `cap` | cap_ratio | The bottom plate driven with 1 V at 1 MHz from ground, each group's top plates held at vdd / 2 by a source that carries the group's current | Each group's capacitance from its current, and the absolute ratio error between the groups, once a size, in % |

The cap bench holds the top plates at vdd / 2 because the biquad's common mode puts them there. The kit's cmim model has no voltage coefficient, so that bias does not change the figures. The bench measures the capacitance between each group's top plates and the shared bottom plate. The coupling between the groups and the capacitance of the top plates to the substrate do not enter it, because both ends of those capacitances sit at the same AC voltage.

## Results

These figures come from `signoff run signoff/primitives.toml -j 8` at commit ee1a54b, on the netlists that Magic extracted with wiring resistance. The locked rows hold at every corner, and the worst corner is given. `make crossings` runs the same rows once at the crossings of process, temperature, supply and passives, and *Crossings*, section Primitives, gives its figures and the commit that they come from. The random rows are a characterisation with no limit, from 120 mismatch samples with fixed seeds at tt, given as mean and 3 sigma about it. With 120 samples a 3-sigma figure has a standard error of about 6.5 %.

### Locked rows

The layouts of the pair, the mirror and the array were changed at commit 48ce388 so that the wiring of each group mirrors that of the other about the row. The column Before gives the worst figure of the earlier layouts, from the same run at commit 8d9b6be.

| Cell | Row | Limit | Worst | Corner | Before |
|---|---|---|---|---|---|
| `diffpair_n_s` | pair_offset | 100 uV | 0.974 uV | ss_hot | 2.04 uV |
| `diffpair_n_m` | pair_offset | 100 uV | 0.040 uV | ff_cold | 2.05 uV |
| `diffpair_n_l` | pair_offset | 100 uV | 0.00004 uV | ff_cold | 0.011 uV |
| `mirror_n_s` | mirror_error | 1 % | 0.0053 % | ff_cold | 0.011 % |
| `mirror_n_m` | mirror_error | 1 % | 0.0026 % | ff_cold | 0.0052 % |
| `mirror_n_l` | mirror_error | 1 % | 0.0064 % | ff_cold | 0.013 % |
| `mosarray_p_s` | array_spread | 1 % | 0.0000025 % | ff_cold | 0.0051 % |
| `mosarray_p_m` | array_spread | 1 % | 0.0044 % | ff_cold | 0.024 % |
| `mosarray_p_l` | array_spread | 1 % | 0.000023 % | ff_cold | 0.031 % |

`diffpair_n_s` keeps about 1 uV. Its one row puts both A fingers at the row ends and both B fingers in the middle, and the source joins at the sides lie nearer to A than to B. That share of the offset was not measured apart.

The capacitor arrays were added at commit ccd2198, and their row comes from `signoff run signoff/primitives.toml` as `.ci/run` ran it on a clean clone at that commit. The runs at commits dd1ae61 and ee1a54b gave the same figures.

| Cell | Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `capmim_s` | cap_ratio | 1 % | 0.0217 % | 0.0198 % | 0.0239 % |
| `capmim_m` | cap_ratio | 1 % | 0.0055 % | 0.0050 % | 0.0061 % |
| `capmim_l` | cap_ratio | 1 % | 0.0025 % | 0.0023 % | 0.0027 % |

The ratio error comes from the wiring alone. In the extracted `capmim_s`, group A's top plates couple to the bottom plate by 7.179 fF of wiring and group B's by 7.213 fF, and (149.24 + 7.179) / (149.24 + 7.213) - 1 = -0.0217 %, which is the bench's figure at tt. The 149.24 fF of a group on the schematic is two units of 1.5 fF/um^2 x 49 um^2 plus 0.04 fF/um x 28 um of edge, from the kit's cmim model. The worst-case and best-case passives scale the units' capacitance by 1.1 and 0.9, which gives 171.2 and 141.7 fF for a group of `capmim_s`. The wiring stays, so the ratio error moves only with the wiring's share.

The systematic figures come from the resistance of the wiring alone, because the groups of a cell are the same device. On the schematics, `make summary` at commit 8d9b6be gave at most 8e-11 % for the mirrors and 2e-10 % for the arrays at tt, which also shows that each bench divides by the right nominal current.

### Units

The gm / ID is taken from a 2 % step of the reference current.

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| mirror_unit_vgs_low, gate voltage at 5 uA | 0.772 V | 0.755 V | 0.759 V |
| mirror_unit_vgs_high, gate voltage at 80 uA | 1.326 V | 1.454 V | 1.231 V |
| mirror_unit_gm_id, at 20 uA | 5.32 / V | 4.26 / V | 6.17 / V |
| array_unit_vsg, source-gate voltage at 20 uA | 1.216 V | 1.271 V | 1.150 V |
| array_unit_gm_id, at 20 uA | 3.38 / V | 2.75 / V | 3.96 / V |

### Random rows

| Cell | Figure | Mean | 3 sigma | 3 sigma from Pelgrom's law |
|---|---|---|---|---|
| `diffpair_n_s` | Input offset | 1.48 mV | 27.1 mV | 21.0 mV |
| `diffpair_n_m` | Input offset | 0.44 mV | 13.9 mV | 14.8 mV |
| `diffpair_n_l` | Input offset | -0.58 mV | 11.3 mV | 10.5 mV |
| `mirror_n_s` | Output error | -0.17 % | 3.96 % | 3.22 % |
| `mirror_n_m` | Output error | 0.03 % | 2.66 % | 2.79 % |
| `mirror_n_l` | Output error | -0.05 % | 2.44 % | 2.55 % |
| `mosarray_p_s` | Group B deviation | 0.03 % | 0.98 % | 0.80 % |
| `mosarray_p_m` | Group B deviation | 0.04 % | 1.27 % | 0.99 % |
| `mosarray_p_l` | Group B deviation | 0.02 % | 0.80 % | 0.70 % |

The last column uses the plan's threshold mismatch of 7 mV um for one sg13_hv_nmos and 4.5 mV um for one sg13_hv_pmos. For the pair, 3 sigma = 3 x sqrt(2) x 7 mV um / sqrt(W L), with W the total width of one side. For the mirror, sigma = (gm / ID) x 7 mV um / sqrt(W L) x sqrt(1 / NR + 1 / NO), with gm / ID of one unit at 20 uA from the row mirror_unit_gm_id and NR and NO the unit counts. For the array, sigma = (gm / ID) x 4.5 mV um / sqrt(W L) / sqrt(N) x k, with gm / ID from the row array_unit_gm_id, N units a group, and k = 0.71 for two groups and 0.87 for four, because group A sets the gate voltage and is part of the mean.

The medium and large pairs and mirrors agree with the estimate within the sampling error. `diffpair_n_s` and `mirror_n_s` read 29 % and 23 % above it, and the arrays 14 to 28 %, more than twice the standard error. The estimate counts the threshold mismatch alone. The kit also draws a width and a length offset once for each instance, which weighs most in cells of few or short devices, and the current factor's mismatch is left out too. Which of these accounts for the difference was not tested. An earlier run of 40 samples, on the layouts before commit 48ce388, gave 19.5, 14.3 and 8.6 mV for the three pairs. The first 40 of the present samples give 26.7, 13.8 and 11.6 mV, so the difference for `diffpair_n_s` does not come from the sample count. Its cause was not traced.

The locked row mirror_error is judged at the corners without mismatch. The random mirror error is well above 1 %, and a bias current that must be within 1 % at 3 sigma needs about ten times the gate area of these units, or a trim.

The bench `pair_gm` reads the gm of `diffpair_n_s` at a 20 uA tail as the slope di/dvd over -50 to +50 mV. Its largest deviation from the value at balance is 6.07 % at tt, 3.47 % at ss_hot and 9.97 % at ff_cold, in the run at commit ee1a54b. The study *Slope and ratio gm of the small pair* compares it with the ratio i / vd.

## Sizing of the DDGA

Release 0.2 begins with the sizing of the DDGA's floating current source (FCS) cell and its common-mode loop, as code. `grismo/sizing/tables.py` sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at five lengths, three source-bulk voltages, the five locked corners and both crossings, and `grismo/sizing/mismatch.py` reads each device's threshold mismatch constant from 120 pairs with fixed seeds. The tables are committed, so `make sizing` and the tests need no ngspice run of their own. `grismo/sizing/fcs.py` and `grismo/sizing/cmfb.py` find each device's operating point from the tables, and `make sizing` prints, at every corner, crossing and IB, the gm ratio, the headroom, every device's saturation margin, the tail imbalance against the trim range, the offset, the supply current, beta, the common-mode error budget and the loop's poles.

*Sizing of the FCS cell and the common-mode loop* gives the chosen sizes, the printed figures and their comparison with the prototype of the design review. In `make sizing` at commit 816120f every figure meets its limit and the project's 30 % goal. The least margins to the goals are in the common-mode error with mismatch (33.7 mV against 35 mV) and the phase margin (75.6 degrees against 71.5). These are estimates from single-device tables. The random terms are the kit's, the threshold, current factor, width and length drawn once a unit instance, with the threshold constant measured. The netlist benches of the next steps have not confirmed them. `make sizing-search` now fails: with the kit's terms counted, its pick is a 12/0.5 um steering pair in place of the 11/0.5 um in the code, with 4.4 % of least margin to the goals against 3.7 %. The sizes in the code, from which the DDGA's netlists are generated, were kept. The margin study of release 0.2's step 4 then widened the NMOS mirror units to 40/2 um and the steering pair to 14/0.5 um at commit 4c88bfb, so that the signed common-mode error keeps the 35 mV goal with 500 samples at the cold crossing (-32.98 against -38.07 mV before). *Sizing of the FCS cell and the common-mode loop*, section Margin study, gives the candidates and the cost, and *Monte Carlo of the DDGA* the figures before and after. `make sizing-search` still fails after the change: from the sizing's estimates it picks the 40/2 um unit with the 11/0.5 um pair, which the schematic puts past the goal.

Two test cases of the sizing fail and are kept as expected failures, which do not fail CI. Two equal poles at 3.2 f_u leave 57.8 degrees and not the plan's 55 degrees, and a flip cascode at a quarter of the NMOS pair's current density uses 6.7 % of the 12.5 % trim range instead of all of it. The sizing document explains both.

## Netlists of the DDGA

The second step of release 0.2 turns the sizing into netlists. `grismo/ddga/params.py` holds three parameter objects, `Fcs`, `CmfbAmplifier` and `Ddga`, and `from_sizing()` fills them from the sizing's `FcsSizes` and `SenseSizes`. `make netlists` writes them as four committed files in `cells/`, each headed "generated by `make netlists`".

| File | Subcircuit | Ports |
|---|---|---|
| `cells/fcs.spice` | `fcs`, one FCS cell | `inp inn outp outn ib cmfb cmref vcm vdd vss` |
| `cells/fcs_a.spice` | `fcs_a`, the same cell under the name that the offset bench reads | as `fcs` |
| `cells/cmfb_amplifier.spice` | `cmfb_amplifier`, the sense amplifier with the `cmref` copy pair | `zp zn vcm cmfb cmref ibcm vdd vss` |
| `cells/ddga.spice` | `fcs`, `cmfb_amplifier` and `ddga` | `vdd vss vcm vret p1 n1 p2 n2 zp zn o w iba ibb ibc ibd ibcm` |

The rows of the specification are met with the pins held as the benches hold them. Four pins of `ddga` need conditions that a circuit using the DDGA must meet itself, since without them a binding row can fail.

| Pins | Condition | When the condition is not met |
|---|---|---|
| `zp`, `zn` | At least 0.2 pF from each pin to ground, for the common-mode loop | The loop loses phase margin. With no capacitor on the z pins the cmfb_phase_margin row fails at IB = 80 uA |
| `o` | A DC return to `vcm` | Cell C's floating output sends out of `o` the current that it sends into `w`. With `o` left open, beta falls far below its window at low frequency |
| `w` | Gates and capacitance alone, 1 pF in the benches | `w` is driven through about 1 / gmD, so a resistive load divides beta and lowers it |
| `p1`, `n1`, `p2`, `n2` | Each input pair's common mode at `vcm` | The cm_error row fails with a pair's common mode 0.2 V above `vcm` at ss_hot and IB = 80 uA |

No input common-mode range has been measured, although the complementary input pairs of the cells may suggest a wide one.

The writer puts all four files in place or none, so that a folder that can't take one of them leaves the committed schematics as they were. A `Device` is refused when it has more than the 64 fingers of a row, a total width over the 560 um of the sizing's widest group, or a finger outside the model's range, and the message gives the total width, the fingers and the finger width. A `Ddga` is refused when two of its three subcircuits share a name.

Every device is a kit device, sg13_hv_nmos or sg13_hv_pmos, in fingers of at most 5 um. Each unit of a matched group is its own instance and no instance carries m=, because the kit draws its length and width offsets once an instance. Each bias pin is the NMOS diode of its own cell's mirror, and `ibcm` is the diode of the sense tails, 8 units of 10/2 um against 10 a tail. The PMOS pair of each cell sits on its tail node, the steering pair on its common source, and the dump cascode on its own source. The flip and dump cascodes have their gates on `vcm`. Cells C and D steer with both gates on `cmref`. In `fcs`, `outp` is the output whose current out of the cell rises with v(inp) - v(inn). Cell B's outputs are crossed, so that iz+ = gmA (vp1 - vn1) - gmB (vp2 - vn2), and cell D returns its second output to `vret`.

`make operating-point` runs `cells/ddga.spice` at tt with every IB at 20 uA, `ibcm` at 40 uA, all four inputs and `o` on `vcm`, `vret` through 1 kOhm to a second mid-supply source, and a floating resistor between zp and zn with gm R of 1. For another bias, run `.venv/bin/python -m grismo.ddga.operating --ib 5` with any IB from 5 to 80 uA. A setting that names only some inputs keeps the others on `vcm`, and a current, resistor or supply that is not a positive finite number is refused with the field's name. At commit d342ab2 it printed these figures.

| Figure | Value |
|---|---|
| z common mode - v(vcm) | 2.48 mV |
| v(w) - v(vcm) | 2.76 mV |
| Current into `o` from its return | 0.57 uA |
| Current into `vcm`, metered at the pin | under 1 nA |
| Current out of `vret` | 0.75 uA |
| Supply current, bias inputs included | 530.6 uA |
| Steering fraction f, cells A and B | 0.491 |
| Steering fraction f, cells C and D | 0.500 |
| Least VDS - VDsat | 272.1 mV, the trim source of cell A |

The tests in `tests/test_ddga_operating.py` run the schematic at the five locked corners and both crossings, at IB = 5, 20 and 80 uA and at IBA = IBB = 80 uA with IBC = IBD = 5 uA and the reverse. In the run at commit d342ab2 every device kept at least 83.5 mV over VDsat, at ss_cold and 80 uA in the trim source of cell C. The current into `vcm` stayed under 1 nA, and f of cells A and B lay between 0.476 and 0.512. A step on each input alone moved i(zp) with the sign of iz+ = gmA (vp1 - vn1) - gmB (vp2 - vn2) and within 1 % of the sizing's gm. v(w) followed +1.489 times v(zp) at the sizing's setting for beta = 1.5. With the steering gates of cells A and B forced onto `cmref`, every cell split its trim at f = 0.4997 to 0.4999, and the trim source kept 83.5 mV at the cold crossing against the sizing's 84.4 mV. 40 fixed-seed mismatch samples at tt and 20 uA gave a z common mode of +2.54 mV mean and 10.77 mV sigma, 34.85 mV as the mean plus 3 sigma, against the sizing's budget of 28.19 mV. With the kit's current-factor, width and length terms in the sizing, from commit 1f7d3fa on, the budget reads 28.84 mV.

The z common mode without mismatch reads -0.8 to +2.2 mV from the sizing's systematic error. At 15 of the 35 corner and bias points the two differ in sign or by a factor of 2 or more. At each of these the sizing's figure lies within 2 mV of zero, so that a difference of 1 to 2 mV makes a large ratio. These cases are kept as expected failures under the pending row `grismo:cell:ddga`. The cause of the difference is not traced yet.

### Finger-by-finger copy

Magic extracts every finger as its own device, so the extracted DDGA will hold about 1,400 MOS devices where the schematic holds 215 instances with ng. `make fingers` writes a stand-in for that extraction from the same parameter objects as `make netlists`, so that the benches can be timed and made to converge on it before the layout exists. Each file holds one flat subcircuit with the schematic's ports, headed "generated by `make fingers`".

| File | Subcircuit | Devices |
|---|---|---|
| `build/fingers/ddga.spice` | `ddga` | 1,325 fingers and 102 dummies in 51 rows |
| `build/fingers/fcs_a.spice` | `fcs_a` | 304 fingers and 22 dummies in 11 rows |

Every matched group of the layout plan is one row, or several where it holds more than the 62 fingers that a row of 64 devices leaves beside its dummies. The devices are numbered X1, X2 and so on along the rows, cell by cell (A to D, then the CMFB amplifier) and, within a cell, from the top of the floorplan down. The nets inside a cell take the instance's path, as Magic's flat extraction names them (`xa/ntail`, `xcm/tailp`), and the DDGA's own nets, `cmfb` and `cmref` among them, keep their names.

Neighbouring fingers share a diffusion, so that each line gives the left diffusion as the drain terminal and source and drain change places on every other finger. The mirror arrays are cut into pairs of fingers that share a drain, with their source on both sides, so that the two halves of a unit of four fingers may sit apart. One row, or an odd number of rows, reads the same both ways, and an even number alternates an order with its reverse, so that every group of an array centres on the array. The pairs go in ABBA order, by pairs of fingers that share a drain where each device has a multiple of four fingers, so that the row ends on the source. The NMOS pair, of two fingers a device, goes finger by finger, which puts the drains of M1 at the row ends. The `cmfb` and `cmref` loads have three fingers each and take the order ABBAAB, whose centroids lie a third of a pitch apart. Each row ends in one dummy at each side, of the row's finger size. It shares the outer diffusion of its neighbour and has its gate and its own other diffusion on the row's bulk net: `vss` or `vdd`, or the net that the row's well sits on (the PMOS pair's tail node, the steering pair's common source, the dump cascode's source). The left dummy of the loads row shares the drain on `cmfb`.

Each finger carries the junction area and perimeter of the diffusions that it draws, as the kit's MOS subcircuits count them for a device of ng fingers. A diffusion between two fingers is 0.38 um long and each finger takes half of it, and the outer diffusion of a dummy is 0.34 um long and all its own. A finger written with ng=1 alone would take two outer diffusions and so carry more junction capacitance than a drawn device of several fingers. On `zp`, for example, the copy's fingers and dummies carry 19.76 um2 of diffusion, the kit gives the schematic's devices 18.24 um2, and the same fingers written with ng=1 alone would carry 32.64 um2. Most of the difference from the schematic comes from the NMOS pairs, whose drains sit at the row ends beside a dummy.

`.venv/bin/python -m grismo.ddga.fingers --check` reads both copies in `build/fingers/` and fails unless each has the schematic's ports in order, each net's drain and source width per model equals the schematic's, the fingers equal the schematic's with their gates and bulks, each row has one dummy at each end with its gate on its own outer diffusion, and every two neighbours share a diffusion. A device counts as a dummy when its gate is on its bulk and on one of its own diffusions. The tests in `tests/test_ddga_fingers.py` hold a copy with a finger dropped or added, a dummy moved off the row end, a finger turned round or on another gate, and garbled or missing files to that check.

One operating point at tt, with every IB at 20 uA and the bench of `make operating-point`, gave the same z common mode, `w`, `cmfb` and `cmref` to 1 uV on the copy as on the schematic. In one run of each at commit 4257f89, on a machine that was running other jobs, it took 8.0 s of CPU time on the copy against 0.9 s on the schematic, of which ngspice gave 6.1 s and 0.5 s to the analysis itself. With `.option klu` it took 7.6 s against 1.3 s, 4.2 s and 0.7 s of them in the analysis.

## Benches of the DDGA

`signoff/ddga.toml` judges the DDGA against the locked specification `signoff/ddga.limits.toml` and three rows of the project's own. The DDGA has no layout yet, so its configuration gives `layout = ""`. Each row then fails as a whole and stands in `signoff/pending`, while its item `ROW/schematic` holds the committed schematic to the row at every corner. Each bench is a plain ngspice deck in `benches/`, with `{vdd}` on its supply, the bias currents as ideal sources from `vdd`, `vcm` as a source at `{vdd}/2` metered at the pin, `vret` through 1 kOhm to a second mid-supply source, and the loads of the plan: 0.2 pF on each z pin, 1 pF on `w` and 1 pF on `o` to `vcm` beside its DC return.

| Bench | Rows | Method |
|---|---|---|
| `gm` | gm_tuning_ratio, gm_floor, gm_flatness | zp and zn joined by a 0 V meter, so that the CMFB still sets their common mode. gm = i(meter) / (vp1 - vn1) of cell A from plus and minus 1 mV at IBA = IBB = 5 and 80 uA, and the slope over -50 to +50 mV at 20 uA against its value at balance. The slope comes from a sweep in 2.5 mV steps that starts and ends two steps past the range |
| `beta` | beta, beta_mismatch, vw_bandwidth | One DDGA instance. beta is vw / vz at 100 kHz from one AC run with zp driven and `o` returned to `vcm` through a 0 V meter, at IBC / IBD = 2.035, the sizing's setting for 1.5. The -3 dB frequency comes from the same run |
| `beta_bias` | beta_ab_bias | Two DDGA instances, at the same setting with IBA = IBB of 5 and 80 uA, in one AC run. Each drives `p1` with a 4 kOhm resistor between zp and zn, and reads vw over the measured vz. The deck has no samples, so the two instances cost one run |
| `w_level` | w_offset | One DDGA instance with zp held at `vcm`, at IBA = IBB = 80 uA and IBC = IBD = 5 uA and then the reverse, as two operating points. The figure is the larger of abs(v(w) - v(vcm)) of the two, one value a sample |
| `offset` | a_offset | `fcs_a` alone at IB = 20 uA, both outputs held at `vcm` by 0 V meters, both steering gates on a 12/0.8 um PMOS diode at 50 uA as in the CMFB amplifier. The offset is the input at which both output currents are equal |
| `supply` | supply_current | i(vdd) alone, with the five bias sources fed from `vdd`, every IB at 20 uA and a 4 kOhm resistor between zp and zn |
| `cm` | cm_error, cm_error_mismatch, cm_error_signed | DC at vd = -100, 0 and +100 mV on `p1` and `n1`, with a floating resistor between zp and zn of gm R = 1 at each IB (10.57, 4.0 and 1.74 kOhm). The figure is abs((v(zp) + v(zn)) / 2 - v(vcm)) at its worst, and the signed error of largest magnitude. The run is void when abs(v(zp) - v(zn)) passes 0.3 V |
| `cmloop` | cmfb_phase_margin | `benches/cmloop.py`, a command bench. It finds the drivers of `cmfb` by topology, as every MOS device with its drain or its source on a piece of the line, whichever of the two the netlist names the drain. It breaks the line at their terminals, the diode load's gate with its drain, inserts a Tian probe there, runs both AC analyses in one ngspice process, and prints the phase margin, the crossover, and the share of the line's voltage on `cmref` at the crossover and at its peak up to 1 GHz. A dummy, whose gate sits off the line on its own drain, source or bulk, is taken apart from the drivers and left on the line as a load, and so is a device with both its drain and its source on the line. The bench prints both kinds. It sums the drivers' width (w m, w being the width of all ng fingers) for each model and fails when a model's sum is more than 1 % off the schematic's, when a model drives the line on one side only, when nothing moved, or when `cmref` carries more than 5 % at the crossover. A failed count names the nets off the line that hold width of the short models. A resistor from the line to a port or to ground fails with its name, since the bench would take the port as a piece of the line |
| `cmstep` | cm_step_overshoot (stretch) | A common-mode current step of 1 % of IB into each z pin, and the overshoot of the z common mode |

The project's rows are beta_ab_bias (1.35 to 1.65), w_offset (at most 50 mV as the mean plus 3 sigma of 40 samples), cm_error_signed (within plus and minus 50 mV at 3 sigma about its mean), gm_floor (at least 50 uS, so that an open bias line of cell A fails the gm bench) and the stretch row cm_step_overshoot.

A deck that runs with samples holds one instance of the DDGA, since each sample runs the whole deck and the extracted DDGA will hold about 1,400 devices. The configuration sets `[spice] options = "klu"`, which gives every simulation the KLU solver. On the schematic at tt KLU moved no row's figure. With KLU, ngspice warns of a singular matrix on the first Newton attempt in many runs, mostly at a device's internal noise or source node and in one crossing run at `zn` (145 of the schematic's 290 runs and 198 of the finger copy's, in `make signoff-fingers` at commit 34e7cfa). Gmin stepping then converges, and at tt the figures are those of the sparse solver. The w_offset row moved with the split, from 13.01 to 9.78 mV as the mean plus 3 sigma of 40 samples, because each sample is now one draw of one instance in both settings, where the beta bench drew a separate instance for each setting. The gm bench runs at looser tolerances and a coarser sweep than before. At the five corners gm at 5 and 80 uA and the tuning ratio lie within 0.004 % of a run at the old tolerances, gm at balance at 20 uA within 0.013 %, and flatness within 0.001 percentage points.

`make signoff-fingers` runs `signoff run signoff/ddga.toml` on the committed schematic and then on the finger copy (`-D netlists=build/fingers`), and prints the summed time of each bench's runs and every row's figure on both. At commit 34e7cfa, with `JOBS=6`, the sign-off took 7.8 CPU minutes on the schematic and 58.9 on the copy, under the target of 60 for every bench and fault together. Before the split the beta bench alone took 766 s of the schematic's runs in CI at commit d902ec7, and after it beta, beta_bias and w_level take 109 s together. *Sizing of the FCS cell and the common-mode loop*, section Sign-off on the finger copy, gives the times bench by bench and each row's figure on both netlists.

`signoff run signoff/ddga.toml` at commit 384a2bb ended in SIGNOFF OPEN. Every item on the schematic passed.

| Row | Limit | Worst on the schematic | At |
|---|---|---|---|
| gm_tuning_ratio | at least 3 | 5.627 | ff_cold |
| beta | 1.35 to 1.65 | 1.475 | ff_cold |
| beta_mismatch, mean plus and minus 3 sigma of 40 samples | 1.35 to 1.65 | 1.450 to 1.524 | tt |
| a_offset, mean plus and minus 3 sigma of 40 samples | -15 to 15 mV | -9.39 to +8.20 mV | tt |
| supply_current | at most 800 uA | 536.1 uA | ff_cold |
| gm_flatness (stretch) at IB = 20 uA | at most 10 % | 7.24 % | ff_cold |
| vw_bandwidth (stretch) | at least 20 MHz | 28.6 MHz | ss_hot |
| beta_ab_bias (project) | 1.35 to 1.65 | 1.475 | ff_cold |
| w_offset (project), mean plus 3 sigma of 40 samples | at most 50 mV | 13.0 mV | tt |
| gm_floor (project) | at least 50 uS | 75.1 uS | ss_hot |

The gm_flatness row fails at IB = 5 uA, the bottom of the tuning range, which the gm bench does not read. There the input pairs work near weak inversion, and their linear range is narrower than plus and minus 50 mV. The row stays open as a stretch row in `signoff/pending`.

`signoff run signoff/ddga.toml` at commit 5525bd6 added the common-mode rows, again all met on the schematic.

| Row | Limit | Worst on the schematic | At |
|---|---|---|---|
| cmfb_phase_margin | at least 55 degrees | 79.46 degrees | ff_cold, 80 uA |
| cm_error | at most 50 mV | 4.02 mV | ss_hot, 5 uA |
| cm_error_mismatch, mean plus 3 sigma of 40 samples | at most 50 mV | 31.7 mV | tt, 5 uA |
| cm_error_signed (project), mean minus and plus 3 sigma of 40 samples | -50 to 50 mV | -34.5 to +38.1 mV | tt, 80 and 5 uA |
| cm_step_overshoot (stretch) | none | 0.035 % | ss_hot, 5 uA |

The phase margin reads 86.3 to 86.8 degrees at 5 uA, 83.7 to 84.3 at 20 uA and 79.5 to 80.5 at 80 uA over the five corners. The schematic has no wiring on `cmfb`, against the 0.05 pF of the layout's budget, so these figures match the sizing's 79.7 to 80.5 degrees with no wiring at 80 uA. The signed error at 5 uA, 38.1 mV at 3 sigma, is past the project's goal of 35 mV and within the limit.

`make crossings` also runs the cm bench once at each of the four crossings of process, temperature, supply and passives, on the schematic, since the DDGA has no layout yet. Every figure of cm_error met its limit, the worst 5.73 mV at ss_cold and 80 uA, above the 4.02 mV of the worst locked corner. *Crossings*, section DDGA, gives the figures, their CPU time and the commit that they come from.

The planted fault `m1c_half_width` (`tests/faults/m1c_half_width.patch`) halves M1 of cell C, and `make netlists` writes the schematic again from the patch. Under it beta falls to 1.409 to 1.425 over the five corners, inside the window, as *Design review of the architecture*, finding 9, expects. It is therefore a listed miss under `ddga:faults:*`. signoff can't judge it either while spec:beta is open for the missing layout. The figures under the patch come from the beta bench run on the patched schematic at commit 384a2bb.

The tests in `tests/test_ddga_benches.py` run the decks in ngspice with the committed cells and the configuration's `[spice]` options. They compare the gm bench's figure with (gN + gP) / 2 of cell A's pair devices in the same run, and the current into `o` with +gmC vz. They check that vw / vz is flat from 1 kHz to 100 kHz and far from flat with `o` left open, that its phase is near 0, that the `vcm` pin carries under 1 uA, and that beta_ab_bias reads a vz that moves with IBA while the beta row's vz is forced. They run the w level bench with its two settings in either order and expect the larger level each time. They hold the gm bench's figures at tt against one run at its old tolerances, and also hold the supply figure against the sum of the branch currents, and show that the gm bench's `cmfb` level follows IBA, while with zp and zn held it does not move. `tests/test_ddga_cm.py` holds the cm bench's error without mismatch against a hand figure from operating points, the systematic current with the z pins held and the steering gates equal over the sense gain times the steering gm. They agree within 2.4 to 4.1 % at tt, ff_cold and ss_hot at each IB, ff_cold at 5 uA among them. With 0.2 pF added on `cmfb`, cmloop gives 65.85 degrees at tt and 80 uA, and the step's overshoot is 4.28 % against the 4.09 % of a two-pole loop with that margin. `tests/test_cmloop.py` tries cmloop on hand-made netlists: the line in six RC pieces, a driver finger off the line, the drivers written one finger a device with source and drain exchanged on every other finger, dummies on `cmfb`, a device between two pieces of the line, drivers' widths 0.99 % and 1.01 % off in both directions, a driver of another model, a resistor from the line to a supply, no `cmfb` net, garbled netlists, and `cmref` at 4 % and 6 % of the line's voltage at the crossover. It runs the command on the finger-by-finger copy at the five locked corners at IB = 80 uA, and fails when `grismo.ddga.fingers` is missing. It also runs the command on files that are not UTF-8, with an IB that is not a number and with a run folder that is a file, and expects one line that names the file or the variable. `tests/test_make_jobs.py` runs `make -n` with bad values of JOBS, which the Makefile must refuse for every target. `tests/test_bench_instances.py` reads every deck of `signoff/ddga.toml` and fails where a deck that feeds a row with samples holds more than one instance of the library's cells. It also runs on hand-made decks in `tests/cases/decks/`, among them a sampled deck with two instances, which must be found, and on a missing deck, which must fail.

### Mismatch runs of the DDGA

`signoff run` draws the samples of a mismatch row at tt only. Two targets outside CI run the same rows with more samples and at the extreme corners, on the schematic, through `signoff sim`. The rows are cm_error_mismatch, cm_error_signed, beta_mismatch, w_offset and a_offset, from the cm, beta, w level and offset benches.

You run `make mc-corners` first. It runs each bench with 40 samples at ss_hot, at ff_cold and at the cold crossing (ss, 3.0 V, -40 C, which is ss_hot with `--at temp=-40`). It writes a table of the figures to `build/mc/corners.txt` and the figures themselves to `build/mc/corners.csv`, and fails when a figure is past its limit or a run fails. After a failed run no `corners.csv` is left.

`make mc500` then reads `build/mc/corners.csv` and runs each bench three ways: with the CI's 40 samples and seeds at tt, with 500 samples at tt, and with 500 samples at the worst corner of each of its rows. It fails at once, naming `make mc-corners`, when that file is missing or can't be read. It prints one line a row and IB with the three figures, the margin goal and the limit, and saves the table to `build/mc/reference.txt`. The verdict of a line judges the two figures with 500 samples. The target fails when one of them is past its limit or a run fails. A figure past its goal is marked in the table and counted in the last line, and does not fail the target. The table also names the sample count and seed of the `make mc-corners` run that chose the worst corners.

| Setting | Default | Note |
|---|---|---|
| SAMPLES | 40 for `make mc-corners`, 500 for `make mc500` | signoff takes 2 or more. The CI's run at tt keeps the 40 of the rows |
| SEED | 1 | signoff draws sample k of seed S as 10000 S + k, so the CI's samples 1 to 40 are not among them. A seed over 99999 is refused, because signoff would repeat a smaller one |
| JOBS | half the cores | Cores in all. The runs go one at a time, each on JOBS cores and in its own folder under `build/mc/` with its output in a log beside it |

Every figure comes from signoff. A mismatch row's figure is its mean minus and plus 3 sigma as signoff writes them in `values.csv`, and the targets check that the end which signoff prints as the row's figure is the one they read. The tables give the mean plus 3 sigma for a row with a maximum alone, and the span from mean minus to mean plus 3 sigma for a row with a minimum and a maximum. The margin goals of release 0.2 lie 30 % inside each limit, as the table prints them.

The worst corner of a row is the corner with the least margin to the row's limit, over all its IBs. The margin of a row with a maximum alone is the maximum less the mean plus 3 sigma. For a row with a minimum and a maximum it is taken at the end of the span nearer its limit. This is signoff's own rule for a row's figure. Of two corners with equal margins, the first of ss_hot, ff_cold and the cold crossing is taken.

`tests/test_montecarlo.py` runs `make -n` with SAMPLES and SEED of 0, -1, abc, 1.5, an empty value, 00 and two words, which both targets must refuse, and gives the module's `--samples`, `--seed` and `-j` 0, -1, abc and 1.5, which it must refuse in one line. It picks the worst corner from unequal figures in both orders, holds each limit and goal just inside and just past, and reads a hand-made `values.csv` and garbled copies of it, which must fail. A missing or garbled `corners.csv` must fail with the name of `make mc-corners`. Both commands run against a stand-in for signoff, and the offset bench runs once in signoff with 2 samples at the cold crossing. *Monte Carlo of the DDGA* gives the figures of both targets, with the commands and commits that made them.

### Variance by device group

`make mc-split` tells how much of each mismatch row's variance comes from each group of devices. The kit's MOS subcircuits take an instance parameter `mm_ok`, 1 by default, and an instance with `mm_ok=0` draws no mismatch. `grismo/ddga/variance.py` holds six groups as lists of instance names, each name alone or followed by a unit number, and writes for each group a copy of `cells/ddga.spice` and `cells/fcs_a.spice` with `mm_ok=0` on every device outside the group. Two more copies are written, `whole` with every device's mismatch on and `none` with all of it off. A copy differs from the committed netlist only in those parameters and in its first line, which names the writer.

| Group | Instances | Devices in `ddga` | Devices in `fcs_a` |
|---|---|---|---|
| `nmos_mirror`, NMOS diode and tail | XNDIODE, XNTAIL | 6 | 6 |
| `flip`, flip branch and its cascode | XNFLIP, XNCASCODE | 3 | 3 |
| `pmos_mirror`, PMOS mirror | XPDIODE, XPTAIL, XPTRIM | 26 | 26 |
| `steering`, steering pair and its cascode | XSTEERTAIL, XSTEERDUMP, XPCASCODE | 3 | 3 |
| `pairs`, FCS pairs | XM1 to XM4 | 4 | 4 |
| `sense`, the sense amplifier's inputs, loads and tails | XSENSEZP, XSENSEVCMP, XSENSEZN, XSENSEVCMN, XCOPY, XLOADSUM, XLOADCMFB, XLOADCMREF, XTBIAS, XTAILP, XTAILN, XTAILC | 47 | 0 |

The device counts of `ddga` are those of the subcircuits `fcs` and `cmfb_amplifier`, and each FCS device is drawn once in each of the four cells. The split stops before any run when a device of either netlist is in no group or in two.

The rows are those of `signoff/ddga.toml` and its locked file that have samples: cm_error_mismatch, cm_error_signed, beta_mismatch, w_offset and a_offset. Each copy runs each row's bench once with `signoff sim signoff/ddga.toml BENCH --schematic --corner tt --samples N --seed S -D netlists=FOLDER`, on one core and in its own folder under `build/mc/split/runs/`, and JOBS of these calls run at a time. For a row judged at several IBs, the whole copy first runs at each of them, and the group copies then run at the IB where the row's figure has the greatest magnitude. With `.venv/bin/python -m grismo.ddga.variance --ib 5u` you give that IB yourself. A group with no device in the bench's cell, the sense amplifier in `fcs_a`, is not run and reads zero. At the defaults the split makes 6,600 sampled ngspice runs, or 8,000 when the two cm rows are worst at different IBs.

Each run's sigma is (high - low) / 6 of the two lines that signoff writes for the row, its mean minus and plus 3 sigma, so the split uses signoff's own sample standard deviation and computes no statistic of its own. The table gives, for each row, each group's sigma in the row's unit, its variance and its share of the whole's variance, then the sum of the groups' variances and the whole's. It is printed and written to `build/mc/split/table.md`.

A device takes other draws in each copy. In a run of 3 samples from seed 1 on the offset bench, the FCS pairs alone gave offsets of -6.92, -0.57 and +2.47 mV and the whole gave -2.93, +1.24 and +2.52 mV, while every other group's copy spread the offset by less than 1e-10 mV. The sum of the groups therefore meets the whole only within the sampling error, which for a variance from N samples is about sqrt(2 / (N - 1)) of it.

The `none` copy is a check. signoff refuses a row whose samples all gave the same figure, and the split reads that refusal as zero spread for this copy alone. The offset bench leaves about 1e-13 mV of solver noise with no mismatch at all. The split fails when the `none` copy spreads by more than 1e-6 of the largest sigma of another copy of the same row, and when a run leaves no figure.

The default of 200 samples puts the standard error of each variance near 10 %, against 23 % at the sign-off's 40 samples, at 40 % of the cost of 500. The seed is fixed so that a second run repeats the table, and a run of the offset bench repeated its figures exactly. signoff numbers the samples of seed S from 10,000 S + 1, so seed 1 draws samples apart from the sign-off's own, which take seed 0. A SAMPLES or SEED that is not a positive whole number is refused before any target runs, as JOBS is. The module also refuses 1 sample, since a sigma needs two, more than 10,000 samples, which would reach the next seed's numbers, and a seed over 99,999, which signoff would take modulo 100,000.

*Monte Carlo of the DDGA*, section Variance by device group, gives the split of every mismatch row with 200 samples. `tests/test_variance.py` holds the groups to both committed netlists and to hand-made netlists in `tests/cases/variance/` with a device in no group, a device in two groups, a device written twice and devices over continuation lines. It compares every copy with the committed netlist line by line, reads a hand-made `values.csv`, five garbled ones and a missing one, picks the worst IB and computes shares of unequal figures in both orders, runs the search for the worst IB on hand-made figures in place of signoff, runs `make -n mc-split` with bad and good values of SAMPLES and SEED, and runs the offset row with 3 samples for the FCS pairs and for the `none` copy.

## Repository

| Path | Contents |
|---|---|
| `grismo/params.py` | Parameter objects |
| `grismo/layout/` | Device export, rows of fingers, guard rings, the pair, mirror, array and capacitor generators, the kit's layers and rule numbers |
| `grismo/netlist.py`, `grismo/lef.py` | SPICE and LEF writers |
| `grismo/check/` | The geometric check and the rule check |
| `grismo/sizing/` | Device tables, mismatch constants, and the sizing of the FCS cell and the common-mode loop; `tables/` holds the generated tables |
| `grismo/ddga/` | The DDGA's parameter objects, its netlist writer, its finger-by-finger copy, its operating point in ngspice, its mismatch runs outside CI and the split of its mismatch variance by device group |
| `grismo/cells.py` | The catalogue of cells and their parameters |
| `cells/`, `lef/` | Generated schematics and LEF views, committed |
| `benches/` | ngspice benches of the specification |
| `signoff/` | Sign-off configuration, the locked limits, and `pending` |
| `tests/` | pytest tests, their shared fixture (`tests/conftest.py`) and helpers (`tests/nets.py`); the layouts that the tests draw (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | The design review, the sizing, the crossings, the Monte Carlo of the DDGA and studies |
