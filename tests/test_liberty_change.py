# Liberty before and after the cheaper searches

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BEFORE = ROOT / "tests" / "cases" / "liberty_before"
CORNERS = ("tt", "ss")

# The flops were resized after the change of method, so only the cells without a clock are held
# to the old files. At commit 4c758aa every cell, the flops included, was within the tolerances.
UNCHANGED = ("uf_inv_1", "uf_inv_2", "uf_inv_4", "uf_buf_1", "uf_buf_4", "uf_xor2_1", "uf_tie_1")

# The internal energy of these cells was mended after the change: the input's charge no longer
# counts as the load's, and a window takes off the entered state's leakage, not the current at
# its end. tests/test_energy_cycle.py holds their energy to the supplies' whole cycle.
MENDED_ENERGY = ("uf_buf_1", "uf_buf_4", "uf_xor2_1")

# constraints may move by the search's resolution, everything else by 0.5% or 1 ps
CONSTRAINT_SHARE, CONSTRAINT_FLOOR = 0.01, 0.002
OTHER_SHARE, TIME_FLOOR = 0.005, 0.001
TIMES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text, name="liberty"):
    """Every number of a Liberty file, keyed by its group path, with the kind of its tolerance."""
    found, stack, counts = {}, [], [{}]
    for number, line in enumerate(text.replace("\\\n", " ").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("/*"):
            continue
        group = re.fullmatch(r"(\w+)\s*\(([^)]*)\)\s*\{", line)
        if group:
            head = f"{group.group(1)}({group.group(2)})"
            index = counts[-1].get(head, 0)
            counts[-1][head] = index + 1
            stack.append(f"{head}#{index}")
            counts.append({})
            continue
        if line == "}":
            if not stack:
                raise ValueError(f"{name}:{number}: unmatched brace")
            stack.pop()
            counts.pop()
            continue
        values = re.fullmatch(r"values\s*\((.*)\)\s*;", line)
        attribute = re.fullmatch(r"(\w+)\s*:\s*(.*?)\s*;", line)
        if values:
            numbers = re.findall(NUMBER, values.group(1))
            if not numbers or re.sub(NUMBER, "", values.group(1)).strip(' ",\\'):
                raise ValueError(f"{name}:{number}: can't read '{line}'")
            key, data = "/".join(stack), [float(value) for value in numbers]
        elif attribute and re.fullmatch(NUMBER, attribute.group(2)):
            key, data = "/".join(stack + [attribute.group(1)]), [float(attribute.group(2))]
        elif attribute or re.fullmatch(r"\w+\s*\(.*\)\s*;", line):
            continue
        else:
            raise ValueError(f"{name}:{number}: can't read '{line}'")
        parts = key.split("/")
        if any(part.startswith(("rise_constraint", "fall_constraint")) for part in parts) or \
                parts[-1].startswith("min_pulse_width"):
            kind = "constraint"
        elif any(part.split("(")[0] in TIMES for part in parts):
            kind = "time"
        else:
            kind = "other"
        found[key] = (kind, data)
    if stack:
        raise ValueError(f"{name}: {len(stack)} groups left open")
    return found


def allowed(kind, before):
    if kind == "constraint":
        return max(CONSTRAINT_SHARE * abs(before), CONSTRAINT_FLOOR)
    if kind == "time":
        return max(OTHER_SHARE * abs(before), TIME_FLOOR)
    return OTHER_SHARE * abs(before)


def changes(before, after):
    """(key, kind, before, after, allowed) for every value past its tolerance, and the largest
    move of each kind as a share of its tolerance."""
    missing = before.keys() ^ after.keys()
    if missing:
        raise ValueError(f"values in one file only: {', '.join(sorted(missing)[:5])}")
    past, largest = [], {}
    for key, (kind, old) in before.items():
        new = after[key][1]
        if len(old) != len(new):
            raise ValueError(f"{key}: {len(old)} values against {len(new)}")
        for first, second in zip(old, new):
            limit = allowed(kind, first)
            share = abs(second - first) / limit if limit else (0.0 if second == first else 1e9)
            largest[kind] = max(largest.get(kind, 0.0), share)
            if share > 1:
                past.append((key, kind, first, second, limit))
    return past, largest


def only(found, cells=UNCHANGED, mended=MENDED_ENERGY):
    """The values of the named cells, less the internal energy of the mended ones."""
    return {key: value for key, value in found.items()
            if any(f"/cell({cell})#" in key for cell in cells)
            and not any(f"/cell({cell})#" in key and "/internal_power()#" in key
                        for cell in mended)}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_moved_within_the_resolution(corner):
    name = f"utfold_{corner}.lib"
    before, after = (only(figures((folder / name).read_text(), f"{folder.name}/{name}"))
                     for folder in (BEFORE, ROOT / "lib"))
    past, largest = changes(before, after)
    for kind, share in sorted(largest.items()):
        print(f"{corner}: largest {kind} move is {share:.0%} of its tolerance")
    for key, kind, first, second, limit in past:
        print(f"past: {key} {first:g} -> {second:g} (allowed {limit:g})")
    assert not past


LIBRARY = """library (test) {
  cell (a) {
    pin (D) {
      min_pulse_width_high : %s;
      timing () {
        rise_constraint (t) {
          values ("%s, 0.4");
        }
        cell_rise (t) {
          values ("%s");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("pulse, constraint, delay, moved", [
    ("0.1", "0.1019", "1.0", False),     # a constraint 1.9 ps away, inside 2 ps
    ("0.1", "0.1021", "1.0", True),      # 2.1 ps away, just past
    ("0.5", "0.1", "1.0", False),
    ("0.5051", "0.1", "1.0", True),      # a pulse width 1.02% away, just past 1%
    ("0.5", "0.1", "1.0049", False),     # a delay 0.49% away
    ("0.5", "0.1", "1.0051", True),      # 0.51% away, just past 0.5%
])
def test_tolerance_edges(pulse, constraint, delay, moved):
    before = figures(LIBRARY % ("0.1" if pulse == "0.1" else "0.5", "0.1", "1.0"))
    after = figures(LIBRARY % (pulse, constraint, delay))
    for pair in ((before, after), (after, before)):
        past, _ = changes(*pair)
        print(f"{pulse} {constraint} {delay}: {len(past)} past")
        assert bool(past) == moved


@pytest.mark.parametrize("text, message", [
    (LIBRARY % ("0.1", "0.1", "1.0") + "}\n", "unmatched brace"),
    (LIBRARY.replace("}\n}\n", "}\n") % ("0.1", "0.1", "1.0"), "groups left open"),
    (LIBRARY.replace('"%s, 0.4"', '"%s, 0.4x"') % ("0.1", "0.1", "1.0"), "can't read"),
    (LIBRARY.replace("min_pulse", "min pulse") % ("0.1", "0.1", "1.0"), "can't read"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(ValueError, match=message):
        figures(text)


def test_value_in_one_file_only_fails():
    before = figures(LIBRARY % ("0.1", "0.1", "1.0"))
    after = figures(LIBRARY.replace("      min_pulse_width_high : %s;\n", "") % ("0.1", "1.0"))
    with pytest.raises(ValueError, match="values in one file only"):
        changes(before, after)


def test_only_the_mended_energy_is_left_out():
    keys = ["library(l)#0/cell(uf_buf_1)#0/pin(Y)#0/internal_power()#0/rise_power(t)#0",
            "library(l)#0/cell(uf_buf_1)#0/pin(Y)#0/timing()#0/cell_rise(t)#0",
            "library(l)#0/cell(uf_inv_1)#0/pin(Y)#0/internal_power()#0/rise_power(t)#0",
            "library(l)#0/cell(uf_tspc_dffr_1)#0/pin(Q)#0/timing()#0/cell_rise(t)#0"]
    kept = only({key: ("other", [1.0]) for key in keys})
    assert sorted(kept) == sorted(keys[1:3])
