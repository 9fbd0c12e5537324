"""Writes the lv-device check of a bench deck (the block after its LV DEVICE VOLTAGES comment).

Every sg13_lv device under the deck's top instances is flattened to its four terminal nodes, and
each pair of distinct nodes is listed once. After each transient the deck appends a line for every
pair to its list file: the pair, its largest absolute voltage over the run (peak), and the largest
levels it holds without a break for each of HOLDS, counted from STEADY_FROM (held).

A held level is the largest minimum of the voltage over a sliding window. The deck puts the voltage
on the analysis step with linearize and takes the minimum over the window by doubling shifts, so the
windows and step are fixed here and the step is checked in the deck.

    python3 benches/mmd_lv.py                          # block of benches/mmd.sp
    python3 benches/mmd_lv.py --write                  # rewrite it in place
    python3 benches/mmd_lv.py --deck benches/iq.sp --top xbuf_i,xbuf_ib,xbuf_q,xbuf_qb --cells cml2cmos \
        --out iq_lv.txt --step 1e-12 --steady-from 70e-9 --write
"""

import argparse
import itertools
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mmd.sp"
CELLS = ["mmd", "cml_div23", "cml_div23_dummy", "cml2cmos", "tspc_div23", "tspc_dff", "tspc_div4"]
TOP = ("xdut", "xdiv")
OUT = "mmd_lv.txt"
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
WIDTH = 110
BEGIN = "* LV DEVICE VOLTAGES"
END = "* END LV DEVICE VOLTAGES"
STEP = 5e-12            # the deck's tran step, which linearize takes
HOLDS = (200e-12, 1e-9, 5e-9)  # the first is judged, the others are printed beside it
STEADY_FROM = 10e-9     # 1 ns supply ramp, and cml2cmos's input bias settles by then


def stdcell_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """Name, nodes and subcircuit of an x line, parameters dropped."""
    tokens = [token for token in line.lower().split() if "=" not in token]
    if len(tokens) < 3:
        raise ValueError(f"instance line too short: {line!r}")
    return tokens[0], tokens[1:-1], tokens[-1]


def read_subckts(texts):
    subckts, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            lower = line.lower()
            if lower.startswith(".subckt"):
                tokens = [token for token in lower.split() if "=" not in token]
                current = tokens[1]
                subckts[current] = (tokens[2:], [])
            elif lower.startswith(".ends"):
                current = None
            elif current is not None and lower.startswith("x"):
                subckts[current][1].append(instance(line))
    return subckts


def flatten(subckts, name, nodes, prefix, devices):
    """Appends the terminal nodes of every lv device under one instance."""
    if name not in subckts:
        raise ValueError(f"{prefix}: no subcircuit {name}")
    ports, children = subckts[name]
    if len(ports) != len(nodes):
        raise ValueError(f"{prefix}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nodes))
    for child, child_nodes, model in children:
        full = [mapping.get(node, node if node == "0" else f"{prefix}.{node}") for node in child_nodes]
        if model in LV_MODELS:
            devices.append(tuple(full))
        elif model in subckts:
            flatten(subckts, model, full, f"{prefix}.{child}", devices)


def cell_texts(cells):
    texts = [(ROOT / "ip" / f"{cell}.sp").read_text() for cell in cells]
    return texts + [stdcell_library().read_text()]


def pairs(deck_text=None, texts=None, top=TOP):
    """Sorted node pairs across which some lv device sits; ground is written as 0."""
    if deck_text is None:
        deck_text = DECK.read_text()
    if texts is None:
        texts = cell_texts(CELLS)
    subckts = read_subckts(texts)
    devices, seen = [], set()
    for line in logical_lines(deck_text):
        name = line.lower().split()[0]
        if name in top:
            name, nodes, model = instance(line)
            flatten(subckts, model, nodes, name, devices)
            seen.add(name)
    if set(top) - seen:
        raise ValueError(f"no instance {', '.join(sorted(set(top) - seen))} in the deck")
    if not devices:
        raise ValueError("no lv device under " + ", ".join(top))
    found = set()
    for terminals in devices:
        for first, second in itertools.combinations(sorted(set(terminals)), 2):
            if first == "0":
                first, second = second, first
            found.add((first, second))
    return sorted(found)


def item(pair):
    first, second = pair
    return f"v({first})" if second == "0" else f"v({first})-v({second})"


def shifts(samples):
    """Shifts that take a running minimum over one sample to one over the given count of samples."""
    if samples < 2:
        raise ValueError(f"a window of {samples} samples")
    steps, span = [], 1
    while 2 * span <= samples:
        steps.append(span)
        span *= 2
    if span < samples:
        steps.append(samples - span)
    return steps


def block(found, top=TOP, out=OUT, step=STEP, holds=HOLDS, steady_from=STEADY_FROM):
    widths = [round(hold / step) + 1 for hold in holds]
    if widths != sorted(set(widths)):
        raise ValueError(f"hold times {holds} must rise")
    names = " and ".join(f"{hold * 1e12:g} ps" for hold in holds)
    lines = [BEGIN,
             "* After each transient, for each pair of terminals of every sg13_lv device under "
             + " and ".join(top) + ", append",
             f"* its peak voltage over the run and the largest levels it holds for {names}",
             f"* from {steady_from * 1e9:g} ns on to {out}. The list is generated by benches/mmd_lv.py.",
             "set lvplot = $curplot"]
    line = "foreach pair"
    for word in map(item, found):
        if len(line) + len(word) + 1 > WIDTH:
            lines.append(line)
            line = "+"
        line += " " + word
    lines += [line,
              "  let across = abs($pair)",
              "  let peak = vecmax(across)",
              "  set peak = $&peak",
              "  linearize across",
              "  set lvflat = $curplot",
              "  let dt = time[1] - time[0]",
              f"  let x = across[floor({steady_from:g} / dt + 0.5), length(across) - 1]"]
    # each window extends the running minimum of the one before it
    held, done = [], 1
    for index, width in enumerate(widths):
        for shift in shifts(width - done + 1):
            lines += ["  let n = length(x)",
                      f"  let x = (x[0, n - {shift + 1}] + x[{shift}, n - 1]"
                      f" - abs(x[0, n - {shift + 1}] - x[{shift}, n - 1])) / 2"]
        lines += [f"  let held{index} = vecmax(x)", f"  set held{index} = $&held{index}"]
        held.append(f"$held{index}")
        done = width
    lines += [f"  let wrong = abs(dt / {step:g} - 1) gt 0.001",
              "  set wrong = $&wrong",
              "  setplot $lvplot",
              "  destroy $lvflat",
              "  if $wrong",
              f"    echo $pair step $&dt >> {out}",
              "  else",
              f"    echo $pair $peak {' '.join(held)} >> {out}",
              "  end",
              "end",
              END]
    return lines


def deck_block(deck_text):
    lines = deck_text.splitlines()
    if BEGIN not in lines or END not in lines:
        raise ValueError("the deck holds no lv device block")
    return lines[lines.index(BEGIN):lines.index(END) + 1]


def replace_block(deck_text, new):
    lines = deck_text.splitlines()
    deck_block(deck_text)
    first, last = lines.index(BEGIN), lines.index(END)
    return "\n".join(lines[:first] + new + lines[last + 1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", type=pathlib.Path, default=DECK)
    parser.add_argument("--top", default=",".join(TOP), help="instances of the deck, comma-separated")
    parser.add_argument("--cells", default=",".join(CELLS), help="cells under ip/, comma-separated")
    parser.add_argument("--out", default=OUT, help="list file the deck appends to")
    parser.add_argument("--step", type=float, default=STEP, help="the deck's tran step, s")
    parser.add_argument("--steady-from", type=float, default=STEADY_FROM, help="start of steady operation, s")
    parser.add_argument("--write", action="store_true", help="rewrite the block in the deck")
    args = parser.parse_args(argv)
    top = tuple(name.strip().lower() for name in args.top.split(",") if name.strip())
    cells = [name.strip() for name in args.cells.split(",") if name.strip()]
    text = args.deck.read_text()
    new = block(pairs(text, cell_texts(cells), top), top, args.out, args.step, steady_from=args.steady_from)
    if args.write:
        args.deck.write_text(replace_block(text, new))
    else:
        print("\n".join(new))


if __name__ == "__main__":
    sys.exit(main())
