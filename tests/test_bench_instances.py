"""Cell instances in the sampled decks"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ddga.toml"
CASES = ROOT / "tests" / "cases" / "decks"

# A deck that runs with samples holds one instance, since each sample runs the whole deck
MOST_SAMPLED = 1
PARAMETER = re.compile(r"^[a-z_][a-z0-9_]*=", re.IGNORECASE)


class DeckError(RuntimeError):
    """A configuration or a deck whose instances could not be counted."""


def read_toml(path):
    """Return one TOML file as a dictionary."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DeckError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: not TOML ({error})") from None


def read_config(path, root):
    """Return the library cells, the benches and the rows of a configuration and the files it includes."""
    data = read_toml(path)
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    benches, rows = list(data.get("bench", [])), list(data.get("spec", []))
    cells = data.get("library", {}).get("cells")
    for include in includes:
        more_cells, more_benches, more_rows = read_config(Path(root) / include, root)
        cells = cells or more_cells
        benches += more_benches
        rows += more_rows
    return cells, benches, rows


def sampled_benches(rows):
    """Return the names of the benches that feed a row with samples, each with its first such row."""
    sampled = {}
    for row in rows:
        figure = row.get("figure", "")
        bench, dot, name = figure.partition(".")
        if not (bench and dot and name):
            raise DeckError(f"row {row.get('name')}: figure {figure!r} is not BENCH.NAME")
        if row.get("samples", 0) > 0:
            sampled.setdefault(bench, row["name"])
    return sampled


def deck_lines(text):
    """Return the element and dot lines of a deck, continuations joined and comments dropped."""
    lines = []
    in_control = False
    for line in text.splitlines()[1:]:
        # Drop ngspice's end-of-line comments
        line = re.split(r"\s[;$]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
        elif lower.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif line.startswith("+"):
            if not lines:
                raise DeckError(f"a continuation line opens the deck: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def count_instances(text, cells):
    """Return how many instances of the cells a deck places, counted through its own subcircuits."""
    cells = {cell.lower() for cell in cells}
    blocks = {None: []}
    current = None
    for line in deck_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise DeckError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            blocks[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise DeckError(".ends without .subckt")
            current = None
        elif words[0].startswith("x"):
            names = [word for word in words[1:] if not PARAMETER.match(word)]
            if not names:
                raise DeckError(f"instance without a cell: {line!r}")
            blocks[current].append(names[-1])
    if current is not None:
        raise DeckError(f"subcircuit {current} has no .ends")

    # Count each subcircuit's instances, the deck's own wrappers opened
    def count(block, seen):
        total = 0
        for name in blocks[block]:
            if name in cells:
                total += 1
            elif name in blocks and name is not None:
                if name in seen:
                    raise DeckError(f"subcircuit {name} places itself")
                total += count(name, seen | {name})
        return total

    return count(None, frozenset())


def check(config, root=ROOT):
    """Return (bench, row, instances) for each sampled deck with more than one instance; print every deck."""
    cells, benches, rows = read_config(config, root)
    if not cells:
        raise DeckError(f"{config}: no [library] cells")
    sampled = sampled_benches(rows)
    known = {bench["name"] for bench in benches}
    missing = sorted(set(sampled) - known)
    if missing:
        raise DeckError(f"{config}: rows with samples read benches {missing}, which no [[bench]] names")

    over = []
    for bench in benches:
        name = bench["name"]
        row = sampled.get(name)
        if "deck" not in bench:
            if row:
                raise DeckError(f"bench {name} feeds row {row} with samples and runs a command, whose decks"
                                f" can't be counted")
            print(f"bench instances: {name} runs a command without samples, not counted")
            continue
        path = Path(root) / bench["deck"]
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DeckError(f"bench {name}: can't read {path} ({error})") from None
        try:
            instances = count_instances(text, cells)
        except DeckError as error:
            raise DeckError(f"bench {name}, {path}: {error}") from None
        if instances == 0:
            raise DeckError(f"bench {name}: {path} places no instance of {', '.join(cells)}")
        print(f"bench instances: {name} holds {instances}, " + (f"sampled by row {row}" if row else "no samples"))
        if row and instances > MOST_SAMPLED:
            over.append((name, row, instances))
    return over


def write_config(folder, decks, sampled=("w_offset",), include=None):
    """Write a configuration of one bench a deck and one row a bench; return its path."""
    lines = []
    if include:
        lines.append(f'include = "{include}"')
    lines += ["[library]", 'cells = ["ddga", "fcs_a"]', ""]
    for name, deck in decks.items():
        lines += ["[[bench]]", f'name = "{name}"'] + ([f'deck = "{deck}"'] if deck else ['command = "true"'])
        lines.append("")
    for name in decks:
        row = "w_offset" if name == "w_level" else f"{name}_row"
        lines += ["[[spec]]", f'name = "{row}"', f'figure = "{name}.w_offset_mv"', "max = 50"]
        if row in sampled:
            lines.append("samples = 40")
        lines.append("")
    path = Path(folder) / "config.toml"
    path.write_text("\n".join(lines))
    return path


# The project's configuration

def test_no_sampled_deck_holds_two_instances():
    over = check(CONFIG)
    assert not over, f"sampled decks with more than one instance: {over}"


def test_the_sampled_benches_are_read_from_both_files():
    _, _, rows = read_config(CONFIG, ROOT)
    sampled = sampled_benches(rows)
    print(f"bench instances: sampled benches {sorted(sampled)}")
    assert {"beta", "offset", "cm", "w_level"} <= set(sampled)


# Hand-made decks

@pytest.mark.parametrize("deck, expected", [("one_instance.sp", 1), ("two_instances.sp", 2),
                                            ("wrapped_instances.sp", 2)])
def test_count_of_the_case_decks(deck, expected):
    assert count_instances((CASES / deck).read_text(), ["ddga", "fcs_a"]) == expected


@pytest.mark.parametrize("deck", ["two_instances.sp", "wrapped_instances.sp"])
def test_sampled_deck_with_two_instances_fails(tmp_path, deck):
    config = write_config(tmp_path, {"w_level": CASES / deck})
    assert check(config, tmp_path) == [("w_level", "w_offset", 2)]


def test_two_instances_without_samples_pass(tmp_path):
    config = write_config(tmp_path, {"w_level": CASES / "two_instances.sp"}, sampled=())
    assert check(config, tmp_path) == []


def test_sampled_row_in_an_included_file_counts(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "locked"\nfigure = "level.w_offset_mv"\n'
                                          'max = 50\nsamples = 40\n')
    config = write_config(tmp_path, {"level": CASES / "two_instances.sp"}, sampled=(), include="limits.toml")
    assert check(config, tmp_path) == [("level", "locked", 2)]


# Inputs that can't be counted

def test_missing_deck_fails(tmp_path):
    config = write_config(tmp_path, {"w_level": tmp_path / "missing.sp"})
    with pytest.raises(DeckError, match="can't read"):
        check(config, tmp_path)


def test_missing_deck_without_samples_fails(tmp_path):
    config = write_config(tmp_path, {"w_level": tmp_path / "missing.sp"}, sampled=())
    with pytest.raises(DeckError, match="can't read"):
        check(config, tmp_path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(DeckError, match="no such file"):
        check(tmp_path / "missing.toml", tmp_path)


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text("[[bench]\nname = \n")
    with pytest.raises(DeckError, match="not TOML"):
        check(path, tmp_path)


def test_sampled_command_bench_fails(tmp_path):
    config = write_config(tmp_path, {"w_level": None})
    with pytest.raises(DeckError, match="runs a command"):
        check(config, tmp_path)


def test_sampled_row_of_an_unknown_bench_fails(tmp_path):
    config = write_config(tmp_path, {"w_level": CASES / "one_instance.sp"})
    text = config.read_text().replace('figure = "w_level.', 'figure = "w_levels.')
    config.write_text(text)
    with pytest.raises(DeckError, match="no \\[\\[bench\\]\\] names"):
        check(config, tmp_path)


def test_deck_without_an_instance_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* No cell\nVdd vdd 0 3.3\n.end\n")
    config = write_config(tmp_path, {"w_level": deck})
    with pytest.raises(DeckError, match="places no instance"):
        check(config, tmp_path)


def test_unclosed_subcircuit_fails(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("* Open wrapper\n.subckt wrap a\nXdut a ddga\nXone a wrap\n.end\n")
    config = write_config(tmp_path, {"w_level": deck})
    with pytest.raises(DeckError, match="has no .ends"):
        check(config, tmp_path)
