"""Comparator offset by bisection."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_VCM = 0.51
RANGE_V = 0.032
STEPS = 10
CLOCK_PERIOD = 1e-6
FIRST_EDGE = 100e-9
PRECONDITION_READ = 600e-9
TRIAL_READ = 1380e-9
TRIAL_STOP = 1400e-9

# Trial lines echoed by the deck
#   trial APPROACH INDEX INPUT DEC_PRE DEC_TRIAL
TRIAL_LINE = re.compile(
    r"^trial\s+(above|below)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


class OffsetError(Exception):
    """A run or its output that can't give an offset."""


@dataclass
class Trial:
    approach: str
    index: int
    dtrial: float
    dec_pre: float
    dec_trial: float


def progress(message):
    print(f"offset: {message}", file=sys.stderr, flush=True)


def to_float(text, what):
    try:
        value = float(text)
    except ValueError:
        raise OffsetError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise OffsetError(f"{what} is not finite: {text!r}")
    return value


def parse_trials(text):
    """Return the trials of each approach, in the order they ran."""
    trials = {"above": [], "below": []}
    for match in TRIAL_LINE.finditer(text):
        approach, index, dtrial, dec_pre, dec_trial = match.groups()
        trials[approach].append(Trial(
            approach, int(index),
            to_float(dtrial, f"trial {approach} {index} input"),
            to_float(dec_pre, f"trial {approach} {index} precondition"),
            to_float(dec_trial, f"trial {approach} {index} decision")))
    return trials


def level(value, vdd, what):
    """Read a DEC voltage as a decision; a level near mid-rail is an error."""
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise OffsetError(f"{what}: DEC at {value:.4g} V is not a logic level")


def threshold(trials, vdd, approach, span=RANGE_V, steps=STEPS):
    """Replay one bisection, check each step, and return its final midpoint in volts.

    A decision to fire (DEC high) means V(INP) - V(INN) is above the threshold.
    """
    if len(trials) != steps:
        raise OffsetError(f"{approach}: expected {steps} trials, found {len(trials)}")
    low, high = -span, span
    fire_before = approach == "above"
    for number, trial in enumerate(trials):
        if trial.index != number:
            raise OffsetError(f"{approach}: trial {trial.index} out of order")
        middle = 0.5 * (low + high)
        if abs(trial.dtrial - middle) > 1e-6 * span:
            raise OffsetError(
                f"{approach} trial {number}: input {trial.dtrial:g} V, bisection expects {middle:g} V")
        if level(trial.dec_pre, vdd, f"{approach} trial {number} precondition") != fire_before:
            raise OffsetError(f"{approach} trial {number}: precondition did not decide as set")
        if level(trial.dec_trial, vdd, f"{approach} trial {number}"):
            high = middle
        else:
            low = middle
    if low == -span or high == span:
        raise OffsetError(
            f"{approach}: offset outside +-{span * 1e3:.0f} mV, every trial decided the same way")
    return 0.5 * (low + high)


def parse_figures(text):
    """Return the figures the deck echoed after the bisection."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in ("decision_ns", "power_nw", "kickback_fc"):
            figures[name] = to_float(value, name)
    missing = {"decision_ns", "power_nw", "kickback_fc"} - figures.keys()
    if missing:
        raise OffsetError(f"figures missing from the ngspice output: {', '.join(sorted(missing))}")
    return figures


def bisection_loop(approach, span, steps):
    """Control lines of one bisection, preconditioned by a fire (above) or a hold (below)."""
    precondition = span if approach == "above" else -span
    return f"""setplot const
let low = {-span}
let high = {span}
let index = 0
alterparam dpre={precondition}
repeat {steps}
  setplot const
  let middle = (low + high) / 2
  alterparam dtrial=$&middle
  reset
  tran 5n {TRIAL_STOP} 0 50n
  let vdec_pre = -1
  let vdec_trial = -1
  meas tran vdec_pre find v(dec) at={PRECONDITION_READ}
  meas tran vdec_trial find v(dec) at={TRIAL_READ}
  set dec_pre = "$&vdec_pre"
  set dec_trial = "$&vdec_trial"
  destroy all
  setplot const
  echo trial {approach} $&index $&middle $dec_pre $dec_trial
  if $dec_trial > vhalf
    let high = middle
  else
    let low = middle
  end
  let index = index + 1
end
let threshold = threshold + (low + high) / 4
"""


def deck(header, netlist, vcm, vdd, span=RANGE_V, steps=STEPS):
    """The ngspice deck with its bisection loop."""
    board = ROOT / "benches" / "board.sp"
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    half = 0.5 * vdd
    bisection = "* Bisection after a fire, then after a hold\nlet threshold = 0\n" + "".join(
        bisection_loop(approach, span, steps) for approach in ("above", "below"))
    return f"""* Comparator offset by bisection
* Measures the input offset of the comparator alone, approached after a fire and after a hold.
.include {header}
.include {netlist}
.include {stdcell}
.include {board}
.param vcommon={vcm} dtrial=0 dpre=0
.csparam vhalf={half}

* Supplies
* A plain source resistance, because the board rail's 20 mohm capacitor branch stalls the timestep near metastability.
vsupply supply 0 {{vdd}}
rsupply supply vdd_pin 10
cdecouple vdd_pin 0 10n
vprobe vdd_pin vdd_cmp 0
vlogic logic 0 {{vdd}}

* Clock through a kit buffer, 1 MHz, 50 % duty
vclock clock_source 0 pulse(0 {{vdd}} {FIRST_EDGE} 1.5n 1.5n 498.5n {CLOCK_PERIOD})
xclock clk clock_source logic 0 sg13g2_buf_1
cw_clk clk 0 5f

* Reference behind the DAC tree and its 1 pF
* The input steps from the precondition level to the trial level 150 ns after the first edge.
vreference reference_source 0 pwl(0 {{vcommon+dpre}} 250n {{vcommon+dpre}} 252n {{vcommon+dtrial}})
rtree reference_source reference_cap 100k
cref reference_cap 0 1p
vkick reference_cap inp 0

* Output voltage on 47 nF
vout_source out_source 0 {{vcommon}}
rout out_source inn 100
cout inn 0 47n

* Comparator and its loads
xdut clk inp inn fire dec vdd_cmp 0 comparator
cfire fire 0 10f
xlogic_input dec_n dec logic 0 sg13g2_inv_1

.control
set num_threads=1
save v(dec) v(fire) v(clk) i(vprobe) i(vkick)

{bisection}
* Decision time, power and kickback 1 mV above the threshold
setplot const
let overdrive = threshold + 1m
alterparam dpre=$&overdrive
alterparam dtrial=$&overdrive
reset
tran 5n 2.1u 0 50n
meas tran t_clock when v(clk)=vhalf rise=2
meas tran t_fire when v(fire)=vhalf rise=2
let decision_ns = (t_fire - t_clock) * 1e9
meas tran supply_current avg i(vprobe) from=1.05u to=2.05u
let power_nw = supply_current * {vdd} * 1e9
let t_before = t_clock - 5n
meas tran kick_charge integ i(vkick) from=$&t_before to=$&t_fire
let kickback_fc = -kick_charge * 1e15
echo decision_ns = $&decision_ns
echo power_nw = $&power_nw
echo kickback_fc = $&kickback_fc
.endc
.end
"""


def run(directory, vcm, vdd):
    """Write and run the deck; return the ngspice output."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    path = Path(directory) / "offset.sp"
    path.write_text(deck(header, netlist, vcm, vdd))
    spiceinit = Path(directory) / ".spiceinit"
    if not spiceinit.exists():
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
            f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    progress(f"running {path.name} at vcm {vcm} V, vdd {vdd} V")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(directory) / "offset.log").write_text(text)
    if result.returncode != 0:
        raise OffsetError(f"ngspice exited with {result.returncode}, see offset.log")
    for line in text.splitlines():
        if re.match(r"^\s*error", line, re.I) or "failed!" in line:
            raise OffsetError(f"ngspice reported: {line.strip()}")
    return text


def evaluate(text, vdd):
    """Return the figures from one run's output."""
    trials = parse_trials(text)
    above = threshold(trials["above"], vdd, "above")
    below = threshold(trials["below"], vdd, "below")
    figures = {
        "offset_mv": 0.5 * (above + below) * 1e3,
        "hysteresis_mv": (above - below) * 1e3,
    }
    extra = parse_figures(text)
    figures["decision_ns"] = extra["decision_ns"]
    figures["power_nw"] = extra["power_nw"]
    figures["kickback_fc"] = extra["kickback_fc"]
    figures["kickback_mv"] = extra["kickback_fc"] * 1e-15 / 1e-12 * 1e3
    if not 0 < figures["decision_ns"] < 500:
        raise OffsetError(f"decision time {figures['decision_ns']:g} ns is outside the clock-high phase")
    if figures["power_nw"] <= 0:
        raise OffsetError(f"supply power {figures['power_nw']:g} nW is not positive")
    return figures


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        progress(f"environment variable {missing} is not set")
        return 2
    if "SIGNOFF_VCM" in os.environ:
        vcm = float(os.environ["SIGNOFF_VCM"])
    else:
        vcm = DEFAULT_VCM
        progress(f"SIGNOFF_VCM not set, using {vcm} V common mode")
    try:
        text = run(directory, vcm, vdd)
        figures = evaluate(text, vdd)
    except OffsetError as error:
        progress(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
