# =============================================================================
# powerdown.py  supply current with en low, total and per block
# =============================================================================
import argparse
import os
import re
import subprocess
import sys

from bamir.readout import BenchError, ROOT, spiceinit

TOP = os.path.join(ROOT, "cells", "bamir_top.spice")
SETTLE = 4e-6
WINDOW = 1e-6

DECK = """BAMIR power-down run
.include {header}
.include {netlist}
.include top_metered.spice
.include {root}/benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

Vdd  vdd 0 {{vdd}}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 excite=0 en_start=0 enable=0

.control
save i(vdd) v(x1.xtop.vbn) {meters}
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
op
let op_check = 1e30
let op_check = v(x1.xtop.vbn)
if op_check > 1e29
  echo "powerdown: operating point did not converge"
  quit 1
end
tran 10n {stop} 0 10n
let last = length(time) - 1
if abs(time[last] - {stop}) > 1n
  echo "powerdown: run stopped at $&time[last]"
  quit 1
end
{measures}
quit 0
.endc
.end
"""

MEASURE = """let {name} = 1e30
meas tran {name} avg {probe} from={start} to={stop}
if abs({name}) > 1e29
  echo "powerdown: {name} not measured"
  quit 1
end
let {name}_na = {sign}{name}*1e9
echo "result {name} = $&{name}_na\""""

RESULT = re.compile(r"^result (\S+) = (\S+)\s*$", re.M)


# ---------------------------------------------------------------- metered top
def metered_top(text):
    """bamir_top with each block's vdd pin fed through its own 0 V meter.

    Returns the subcircuit text and the list of metered instance names."""
    match = re.search(r"(?ims)^\.subckt\s+bamir_top\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError("no bamir_top subcircuit in the top-level netlist")
    cards, blocks = [], []
    for line in match.group(0).splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    lines = []
    for card in cards:
        words = card.split()
        if words and words[0][0] in "xX" and "vdd" in words[1:-1]:
            instance = words[0].lower()
            words = [words[0]] + [f"vdd_{instance}" if word == "vdd" else word
                                  for word in words[1:-1]] + [words[-1]]
            lines.append(f"Vmeter_{instance} vdd vdd_{instance} 0")
            blocks.append(instance)
            card = " ".join(words)
        lines.append(card)
    if not blocks:
        raise BenchError("bamir_top has no block on vdd")
    return "\n".join(lines) + "\n", blocks


def measures(blocks, start, stop):
    # The supply's current is negative when it delivers, a meter's positive.
    probes = [("idd", "i(vdd)", "-")]
    probes += [(f"share_{block}", f"i(v.x1.xtop.vmeter_{block})", "") for block in blocks]
    return "\n".join(MEASURE.format(name=name, probe=probe, sign=sign, start=start, stop=stop)
                     for name, probe, sign in probes)


def parse(text, blocks):
    found = dict(RESULT.findall(text))
    names = ["idd"] + [f"share_{block}" for block in blocks]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"figures not found in the log: {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError:
        raise BenchError(f"garbled figures {found}")


# ---------------------------------------------------------------- run
def run(header, netlist, work):
    top, blocks = metered_top(open(TOP).read())
    with open(os.path.join(work, "top_metered.spice"), "w") as f:
        f.write(top)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(spiceinit())
    stop = SETTLE + WINDOW
    with open(os.path.join(work, "run.sp"), "w") as f:
        f.write(DECK.format(header=header, netlist=netlist, root=ROOT, stop=f"{stop:g}",
                            meters=" ".join(f"i(v.x1.xtop.vmeter_{block})" for block in blocks),
                            measures=measures(blocks, f"{SETTLE:g}", f"{stop:g}")))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "run.log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}, see {work}/run.log")
    figures = parse(result.stdout, blocks)
    total = figures["idd"]
    for block in blocks:
        share = figures[f"share_{block}"]
        print(f"{block}_na = {share:.6g}")
        print(f"{block}_share_pct = {100 * share / total if total else 0.0:.6g}")
    print(f"idd_na = {total:.6g}")
    print(f"idd_ua = {total / 1e3:.6g}")
    return 0


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m bamir.powerdown").parse_args(argv)
    try:
        header, netlist, work = (os.environ[name] for name in
                                 ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"powerdown: bench environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        return run(header, netlist, work)
    except (BenchError, OSError) as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
