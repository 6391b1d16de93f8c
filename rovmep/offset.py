"""Comparator offset by bisection."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_VCM = 0.51
# Bisection bracket, 64 mV wide
# It is centred 8 mV below zero, because the mean offset lies near +1.5 mV and a threshold
# near the centre makes every later step decide the same way, each then after a forced
# precondition.
LOW_V = -0.040
HIGH_V = 0.024
# Eight steps resolve 0.25 mV, a sixteenth of the 4 mV sigma limit. The offset runs of a CI
# rehearsal took 161 CPU-minutes with ten steps (25d8e7d) and 147 with eight (27e3b98).
STEPS = 8
OVERDRIVE_V = 1e-3
CODE_ZERO = 0.44
CODE_STEP = 0.02
CODES = 8
PROBE_FREQUENCY = 100e6

# Clock of the drive.sp clock_buck part
CLOCK_PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
SAMPLE_BEFORE = 5e-9
READ_AFTER = 300e-9
POWER_FROM = -50e-9
POWER_TO = 950e-9
LEVEL_SET = 100e-9

# Each trial needs one decision, a forced precondition only where the decision before
# went the wrong way, and one overdrive decision after a fire closes the run.
MAX_DECISIONS = 3 * STEPS + 3

# Decision kinds, numbered as in the control lines
KINDS = {1: "above", 2: "below", 3: "fire", 4: "hold", 5: "overdrive"}

# Decision lines echoed by the deck
#   decision INDEX KIND INPUT SAMPLED DEC
DECISION_LINE = re.compile(
    r"^decision\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)
FIGURES = ("reference_mv", "reference_pf", "reference_droop_mv", "decision_ns", "power_nw", "kickback_fc")


class OffsetError(Exception):
    """A run or its output that can't give an offset."""


@dataclass
class Decision:
    index: int
    kind: str
    dinput: float
    sampled: float
    dec: float


@dataclass
class Trial:
    approach: str
    index: int
    dtrial: float
    sampled: float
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


def nearest_code(vcm):
    """DAC code whose level is nearest the common mode; a tie takes the higher code."""
    code = math.floor((vcm - CODE_ZERO) / CODE_STEP + 0.5 + 1e-9)
    if not 0 <= code < CODES or abs(vcm - (CODE_ZERO + code * CODE_STEP)) > CODE_STEP / 2 + 1e-9:
        raise OffsetError(f"common mode {vcm} V is outside the DAC range")
    return code


def parse_decisions(text):
    """Return every decision of the run, in clock order."""
    decisions = []
    for match in DECISION_LINE.finditer(text):
        index, kind, dinput, sampled, dec = match.groups()
        number = int(to_float(index, f"decision index {index!r}"))
        if kind not in KINDS.values():
            raise OffsetError(f"decision {number}: unknown kind {kind!r}")
        if number != len(decisions):
            raise OffsetError(f"decision {number} out of order, expected {len(decisions)}")
        decisions.append(Decision(
            number, kind,
            to_float(dinput, f"decision {number} input"),
            to_float(sampled, f"decision {number} sampled input"),
            to_float(dec, f"decision {number} DEC")))
    if not decisions:
        raise OffsetError("no decisions in the ngspice output")
    return decisions


def level(value, vdd, what):
    """Read a DEC voltage as a decision; a level near mid-rail is an error."""
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise OffsetError(f"{what}: DEC at {value:.4g} V is not a logic level")


def trials_of(decisions, vdd, bracket=(LOW_V, HIGH_V)):
    """Split the decisions into the trials of each approach, each with the decision before it.

    Forced preconditions must decide as set, and every trial needs a decision before it.
    """
    trials = {"above": [], "below": []}
    previous = None
    for decision in decisions:
        if decision.kind in ("fire", "hold"):
            wanted = decision.kind == "fire"
            if abs(decision.dinput - bracket[wanted]) > 1e-9:
                raise OffsetError(
                    f"decision {decision.index}: {decision.kind} precondition at {decision.dinput:g} V")
            if level(decision.dec, vdd, f"decision {decision.index} precondition") != wanted:
                raise OffsetError(f"decision {decision.index}: precondition did not decide as set")
        elif decision.kind in trials:
            if previous is None:
                raise OffsetError(f"decision {decision.index}: a trial without a decision before it")
            trials[decision.kind].append(Trial(
                decision.kind, len(trials[decision.kind]), decision.dinput,
                decision.sampled, previous.dec, decision.dec))
        previous = decision
    return trials


def threshold(trials, vdd, approach, bracket=(LOW_V, HIGH_V), steps=STEPS):
    """Replay one bisection, check each step, and return its threshold in volts.

    A decision to fire (DEC high) means V(INP) - V(INN) is above the threshold. The bisection
    runs on the input as set, and the threshold is the midpoint of the two trials that bound
    it, each taken at the input sampled before its clock edge. The final midpoint as set
    and the larger difference between sampled and set input at those two trials follow.
    """
    if len(trials) != steps:
        raise OffsetError(f"{approach}: expected {steps} trials, found {len(trials)}")
    low, high = bracket
    low_trial = high_trial = None
    fire_before = approach == "above"
    for number, trial in enumerate(trials):
        if trial.index != number:
            raise OffsetError(f"{approach}: trial {trial.index} out of order")
        middle = 0.5 * (low + high)
        if abs(trial.dtrial - middle) > 1e-9:
            raise OffsetError(
                f"{approach} trial {number}: input {trial.dtrial:g} V, bisection expects {middle:g} V")
        if level(trial.dec_pre, vdd, f"{approach} trial {number} precondition") != fire_before:
            raise OffsetError(f"{approach} trial {number}: precondition did not decide as set")
        if level(trial.dec_trial, vdd, f"{approach} trial {number}"):
            high, high_trial = middle, trial
        else:
            low, low_trial = middle, trial
    if low_trial is None or high_trial is None:
        raise OffsetError(
            f"{approach}: offset outside {bracket[0] * 1e3:.0f} to {bracket[1] * 1e3:.0f} mV, "
            "every trial decided the same way")
    error = max(abs(bound.sampled - bound.dtrial) for bound in (low_trial, high_trial))
    return 0.5 * (low_trial.sampled + high_trial.sampled), 0.5 * (low + high), error


def overdrive_check(decisions, offset_v, vdd):
    """The run must end with a fire at the overdrive above the threshold, after a fire."""
    last = decisions[-1]
    if last.kind != "overdrive" or len(decisions) < 2:
        raise OffsetError("the run does not end with an overdrive decision")
    if any(decision.kind == "overdrive" for decision in decisions[:-1]):
        raise OffsetError("an overdrive decision before the bisections ended")
    if abs(last.dinput - (offset_v + OVERDRIVE_V)) > 1e-9:
        raise OffsetError(
            f"decision {last.index}: overdrive input {last.dinput:g} V, expected {offset_v + OVERDRIVE_V:g} V")
    if not level(decisions[-2].dec, vdd, f"decision {last.index - 1}"):
        raise OffsetError(f"decision {last.index}: the overdrive decision does not follow a fire")
    if not level(last.dec, vdd, f"decision {last.index} overdrive"):
        raise OffsetError(f"decision {last.index}: no fire at {OVERDRIVE_V * 1e3:g} mV overdrive")


def parse_figures(text):
    """Return the figures the deck echoed around the bisection."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in FIGURES:
            figures[name] = to_float(value, name)
    missing = set(FIGURES) - figures.keys()
    if missing:
        raise OffsetError(f"figures missing from the ngspice output: {', '.join(sorted(missing))}")
    return figures


def control(bracket=(LOW_V, HIGH_V), steps=STEPS):
    """Control lines: one transient, with the VOUT level set between decisions."""
    return f"""* Reference level and capacitance at {PROBE_FREQUENCY / 1e6:.0f} MHz
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
let reference_pf = imag(1 / v(reference)) / ({2 * math.pi * PROBE_FREQUENCY:.9g}) * 1e12
echo reference_pf = $&reference_pf

* Settle, then set VOUT from the reference level of the operating point
stop when time > {LEVEL_SET:g}
tran 5n {FIRST_EDGE + (MAX_DECISIONS + 1) * CLOCK_PERIOD:g} 0 50n
let reference_start = v(reference)[0]
let reference_level = reference_start
let reference_mv = reference_start * 1e3
echo reference_mv = $&reference_mv
let steps = {steps}
let above_low = {bracket[0]}
let above_high = {bracket[1]}
let above_index = 0
let below_low = {bracket[0]}
let below_high = {bracket[1]}
let below_index = 0
let done = 0
let decisions = 0
let kind = 3
let input = {bracket[1]}
set kind_name = fire

* Decisions, each read {READ_AFTER * 1e9:.0f} ns after its clock edge
* VOUT is set against the reference as sampled before the last edge, because the clocked
* comparator pulls the reference down from its operating point over tens of cycles.
repeat {MAX_DECISIONS}
  if done eq 0
    let vout_level = reference_level - input
    alter vout_source dc = $&vout_level
    let edge = {FIRST_EDGE:g} + decisions * {CLOCK_PERIOD:g}
    let read_time = edge + {READ_AFTER:g}
    delete all
    stop when time > $&read_time
    resume
    let vdec = v(dec)[length(v(dec)) - 1]
    let sample_time = edge - {SAMPLE_BEFORE:g}
    meas tran sampled_reference find v(reference) at=$&sample_time
    meas tran sampled_output find v(inn) at=$&sample_time
    let sampled = sampled_reference - sampled_output
    let reference_level = sampled_reference
    echo decision $&decisions $kind_name $&input $&sampled $&vdec
    let fired = vdec gt vhalf

    * Step the bisection that this decision belongs to
    if kind eq 1
      if fired
        let above_high = input
      else
        let above_low = input
      end
      let above_index = above_index + 1
    end
    if kind eq 2
      if fired
        let below_high = input
      else
        let below_low = input
      end
      let below_index = below_index + 1
    end
    if kind eq 5
      let done = 1
    end
    let decisions = decisions + 1

    * Pick the next decision
    * A fire leads into the next trial of the above approach, a hold into the below one.
    let above_open = above_index lt steps
    let below_open = below_index lt steps
    let next = 0
    if above_open
      if fired
        let next = 1
      end
    end
    if below_open
      if fired eq 0
        let next = 2
      end
    end
    if next eq 0
      if above_open
        let next = 3
      else
        if below_open
          let next = 4
        else
          if fired
            let next = 5
          else
            let next = 3
          end
        end
      end
    end
    let kind = next
    if kind eq 1
      let input = (above_low + above_high) / 2
      set kind_name = above
    end
    if kind eq 2
      let input = (below_low + below_high) / 2
      set kind_name = below
    end
    if kind eq 3
      let input = {bracket[1]}
      set kind_name = fire
    end
    if kind eq 4
      let input = {bracket[0]}
      set kind_name = hold
    end
    if kind eq 5
      let input = ((above_low + above_high) / 2 + (below_low + below_high) / 2) / 2 + {OVERDRIVE_V}
      set kind_name = overdrive
    end
  end
end

* Decision time, power and kickback at the overdrive decision
let power_end = edge + {POWER_TO:g}
delete all
stop when time > $&power_end
resume
let power_start = edge + {POWER_FROM:g}
let kick_start = edge - {SAMPLE_BEFORE:g}
meas tran t_clock when v(clk)=vhalf rise=1 td=$&power_start
meas tran t_fire when v(fire)=vhalf rise=1 td=$&power_start
let decision_ns = (t_fire - t_clock) * 1e9
meas tran supply_current avg i(vprobe) from=$&power_start to=$&power_end
let power_nw = supply_current * vdd_value * 1e9
meas tran kick_charge integ i(vkick) from=$&kick_start to=$&t_fire
let kickback_fc = -kick_charge * 1e15
echo decision_ns = $&decision_ns
echo power_nw = $&power_nw
echo kickback_fc = $&kickback_fc
let reference_droop_mv = (reference_level - reference_start) * 1e3
echo reference_droop_mv = $&reference_droop_mv
"""


def deck(header, netlist, vcm, vdd, bracket=(LOW_V, HIGH_V), steps=STEPS):
    """The ngspice deck with its bisection."""
    board = ROOT / "benches" / "board.sp"
    drive = ROOT / "benches" / "drive.sp"
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    code = nearest_code(vcm)
    nominal = CODE_ZERO + code * CODE_STEP
    return f"""* Comparator offset by bisection
* Input offset of the comparator against the DAC at code {code}, approached after a fire and after a hold.
.include {header}
.include {netlist}
.include {stdcell}
.include {board}
.include {drive}
.csparam vhalf={0.5 * vdd}
.csparam vdd_value={vdd}

* Comparator and its loads
* The comparator comes first, so that its mismatch draw does not depend on the bench parts.
xdut clk inp inn fire dec vdd_cmp 0 comparator
cfire fire 0 10f
cw_dec dec 0 8f
xlogic_input dec_n dec logic 0 sg13g2_inv_1

* Supplies
* The board rail keeps its capacitor off the pin node. A 10 nF capacitor on the pin stalled
* one fast run 0.9 ns after the first clock edge, as the 1 uF rail did in the efficiency bench.
vsupply supply 0 {{vdd}}
xsupply supply vdd_pin rail rsrc=10
vprobe vdd_pin vdd_cmp 0
vlogic logic 0 {{vdd}}
vref06_source ref06_source 0 0.6
xref06 ref06_source vref06 refsrc

* Clock
xclock clk logic 0 clock_buck
cw_clk clk 0 5f

* Code pins, static through 1 kohm
* A held pin has no edge to shape, and kit buffers on these pins added a sixth to the run time.
vcode0 code0_source 0 {vdd * (code & 1)}
vcode1 code1_source 0 {vdd * (code >> 1 & 1)}
vcode2 code2_source 0 {vdd * (code >> 2 & 1)}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k

* Reference from the DAC at the code nearest the common mode
* The probe current source is zero except in the AC run, which reads the node's capacitance.
xdac vref06 code0 code1 code2 reference vdd_pin 0 dac
cw_reference reference 0 10f
vkick reference inp 0
iprobe 0 reference dc 0 ac 1

* Output voltage on 47 nF
* The control lines set the source between decisions. It starts below the nominal level by
* the top of the bracket, so the first decision fires, and is set from the operating point
* before the first edge.
vout_source out_source 0 dc {nominal - bracket[1]:.6g}
rout out_source inn 1
cout inn cout_esr 47n
rcout cout_esr 0 15m

.control
set num_threads=1
save v(dec) v(fire) v(clk) v(reference) v(inn) i(vprobe) i(vkick)

{control(bracket, steps)}.endc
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
    progress(f"running {path.name} at vcm {vcm} V, code {nearest_code(vcm)}, vdd {vdd} V")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(directory) / "offset.log").write_text(text)
    if result.returncode != 0:
        raise OffsetError(f"ngspice exited with {result.returncode}, see offset.log")
    for line in text.splitlines():
        if re.match(r"^\s*error", line, re.I) or "failed!" in line or "too small" in line:
            raise OffsetError(f"ngspice reported: {line.strip()}")
    return text


def evaluate(text, vdd, steps=STEPS):
    """Return the figures from one run's output."""
    decisions = parse_decisions(text)
    trials = trials_of(decisions, vdd)
    above, above_set, above_error = threshold(trials["above"], vdd, "above", steps=steps)
    below, below_set, below_error = threshold(trials["below"], vdd, "below", steps=steps)
    offset_v = 0.5 * (above + below)
    overdrive_check(decisions, 0.5 * (above_set + below_set), vdd)
    extra = parse_figures(text)
    if not 0 < extra["reference_pf"] < 1e3:
        raise OffsetError(f"reference capacitance {extra['reference_pf']:g} pF is not a capacitance")
    if not 0 < extra["decision_ns"] < 500:
        raise OffsetError(f"decision time {extra['decision_ns']:g} ns is outside the clock-high phase")
    if extra["power_nw"] <= 0:
        raise OffsetError(f"supply power {extra['power_nw']:g} nW is not positive")

    figures = {
        "offset_mv": offset_v * 1e3,
        "hysteresis_mv": (above - below) * 1e3,
        "decisions": len(decisions),
        "input_error_mv": max(above_error, below_error) * 1e3,
    }
    figures.update(extra)
    figures["kickback_mv"] = extra["kickback_fc"] / extra["reference_pf"]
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
