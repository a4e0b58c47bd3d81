#!/usr/bin/env python3
"""Thresholds of the whole comparator in both reference modes, clocked as in a conversion.

Each trial is a two-cycle transient from the operating point. The first falling edge
decides an input 2 mV to one side of the candidate, so the judged decision on the
second falling edge follows a decision of known sign, as in a conversion. A bisection
in ngspice's control loop then walks the candidate onto the flip for each mode and
each prior sign, and we report the mean of the two signs. The second sign's flip lies
within 80 uV of the first's, so its bisection starts from a narrow window about it.
"""
import re
from pathlib import Path

import selsar_run as sr

# 10 steps over +-10 mV resolve 20 uV, a twelfth of a trim step. The window holds the
# offset of a die whose threshold moved from -2.5 mV at tt to beyond -5 mV at ff_hot in
# the 0.2 V mode.
STEPS = 10
SPAN = 0.010
# the second prior sign: 4 steps over +-160 uV about the first sign's flip, also 20 uV
NEAR_STEPS = 4
WINDOW = 160e-6
PRIOR = 0.002
MODES = ("high", "low")
# REFSEL level of each mode in the deck's control loop
MODE_NUMBERS = {"high": "1", "low": "0"}
SIGNS = ("+", "-")

DECK = """\
* comparator thresholds, clocked
{header}
.include {netlist}
.param tcyc={period}

* supplies and bias
vdd vdd 0 {{vdd}}
vref_src vref_src 0 {{vref}}
rvref vref_src vref 50
iibias 0 ibias 1u
xbias ibias vbp vdd 0 bias

* input: the judged level, with the prior offset until just after the second rising edge
vlevel level 0 {{vref}}
vprior vin_src level pulse({prior} 0 {delay} 1n 1n 1 2)
rvin vin_src top 1k
* Every bottom plate sits on VREF through its closed switch at each decision that
* these trials repeat, and that switch only adds a series resistance to 19 pF. The
* plates are wired to the VREF net, which halves the devices of each transient.
xarray top vref vref vref vref vref vref vref vref vref 0 cdac_array
xwtop top 0 cparasitic c=20f

* reference path
{trim}
xladder vref tap trim4 trim3 trim2 trim1 trim0 vdd 0 trim_ladder
vrefsel lg_refsel 0 {{vdd}}
xrefbuf refsel lg_refsel vdd 0 sg13g2_buf_1
xrefsel vref tap refsel ref vdd 0 refsel
xwvref vref 0 cparasitic c=150f
xwref ref 0 cparasitic c=5f
xwtap tap 0 cparasitic c=10f

* clock through the core's buffers, high first (reset), falling edges at tcyc/2 and 3 tcyc/2
vclk clk_src 0 pulse({{vdd}} 0 {{tcyc/2}} 1n 1n {{tcyc/2 - 1n}} {{tcyc}})
rclk clk_src clk 100
xclkbuf clk_i clk vdd 0 sg13g2_buf_4
xclklg lg_clk clk_i vdd 0 sg13g2_buf_8
xwclk clk_i 0 cparasitic c=30f

xcomp top ref clk_i comp vbp vdd 0 comparator
xcompbuf lg_comp comp vdd 0 sg13g2_buf_1

.control
set num_threads=1
set numdgt=12
option noinit

* The StrongARM's decision near balance stopped a run with 'timestep too small' on ref.
* A 1 Tohm shunt on every node lets it through and is negligible against the tap's 138 kohm.
option rshunt=1e12
let period = {period}
let prior_read = period - 10e-9
let judged = 1.5 * period
* the SR latch holds the judged decision 60 ns after its falling edge, even near balance
let judged_read = 1.5 * period + 60e-9
let stop = 1.5 * period + 65e-9
let stop_check = stop - 1e-9
set prior_read = $&prior_read
set judged = $&judged
set judged_read = $&judged_read
set stop = $&stop
set stop_check = $&stop_check

foreach mode {modes}
  set name = high
  if $mode = 0
    set name = low
    alter vrefsel dc = 0
  end
  op
  let reference = v(ref)
  let half = v(vdd) / 2
  set reference = $&reference
  set half = $&half
  destroy all

  foreach sign 1 -1
    set label = +
    if $sign lt 0
      set label = -
    end
    let prior = $sign * {prior}
    alter @vprior[pulse] = [ $&prior 0 {delay} 1n 1n 1 2 ]
    set low = -{span}
    set high = {span}
    set count = {steps}
    if $sign lt 0
      let window_low = $centre - {window}
      let window_high = $centre + {window}
      set low = $&window_low
      set high = $&window_high
      set count = {near_steps}
    end
    set step = 0
    while $step lt $count
      let middle = ($low + $high) / 2
      let level = $reference + middle
      set middle = $&middle
      alter vlevel dc = $&level
      tran 1n $stop 0 10n

      * A decision near balance can stop the run with 'timestep too small'. The trial
      * is then run again with a 1 ns step limit, and the log records the retry.
      let reached = time[length(time) - 1]
      if reached lt $stop_check
        echo "retry $name $label $step"
        destroy all
        tran 1n $stop 0 1n
      end

      meas tran prior_comp find v(comp) at = $prior_read
      meas tran judged_comp find v(comp) at = $judged_read
      meas tran top_at find v(top) at = $judged
      meas tran ref_at find v(ref) at = $judged
      let difference = top_at - ref_at
      let prior_high = prior_comp gt $half
      let judged_high = judged_comp gt $half
      echo "trial $name $label $step $middle $&prior_high $&judged_high $&difference"
      if judged_high
        set high = $middle
      else
        set low = $middle
      end
      let step = $step + 1
      set step = $&step
      destroy all
    end
    let centre = ($low + $high) / 2
    set centre = $&centre
  end
end
.endc
.end
"""

RETRY = re.compile(r"^retry (high|low) ([+-]) (\d+)\s*$", re.MULTILINE)
STOPPED = re.compile(r"timestep too small|tran simulation\(s\) aborted", re.IGNORECASE)

TRIAL = re.compile(
    r"^trial (high|low) ([+-]) (\d+) (\S+) ([01])(?:\.0+)? ([01])(?:\.0+)? (\S+)\s*$", re.MULTILINE
)


def deck(header, netlist, trim=16, modes=MODES):
    return DECK.format(
        header=header, netlist=netlist, period=f"{sr.PERIOD:.9e}", trim=sr.trim_sources(trim),
        prior=PRIOR, delay=f"{sr.PERIOD + 2e-9:.9e}", span=SPAN, steps=STEPS, near_steps=NEAR_STEPS,
        window=WINDOW,
        modes=" ".join(MODE_NUMBERS[mode] for mode in modes),
    )


def parse_trials(log):
    """Trials by (mode, sign), in the order they ran."""
    found = {(mode, sign): [] for mode in MODES for sign in SIGNS}
    for match in TRIAL.finditer(log):
        mode, sign, step, offset, prior_high, judged_high, difference = match.groups()
        try:
            values = float(offset), float(difference)
        except ValueError as error:
            raise sr.RunError(f"garbled trial line: {match.group(0)!r}") from error
        found[mode, sign].append({
            "step": int(step), "offset": values[0], "prior_high": prior_high == "1",
            "high": judged_high == "1", "difference": values[1],
        })
    for (mode, sign), trials in found.items():
        steps = STEPS if sign == "+" else NEAR_STEPS
        if [trial["step"] for trial in trials] != list(range(steps)):
            raise sr.RunError(f"{mode} mode, prior {sign}: {len(trials)} trials, expected steps 0 to {steps - 1}")
    return found


def check_search(trials, low=-SPAN, high=SPAN):
    """The candidates must follow the bisection that the decisions ask for from the window
    [low, high]; returns the last bracket."""
    tolerance = (high - low) / 2 ** (len(trials) + 4)
    for trial in trials:
        middle = (low + high) / 2
        if abs(trial["offset"] - middle) > tolerance:
            raise sr.RunError(f"step {trial['step']} tried {trial['offset']:.6e} V, bisection expects {middle:.6e} V")
        if trial["high"]:
            high = middle
        else:
            low = middle
    return low, high


def threshold(trials, sign, low=-SPAN, high=SPAN):
    """Top minus ref at the flip: the midpoint between the closest high and low decisions."""
    check_search(trials, low, high)
    highs = [trial for trial in trials if trial["high"]]
    lows = [trial for trial in trials if not trial["high"]]
    if not highs or not lows:
        raise sr.RunError(f"threshold outside {low * 1e3:+.3f} to {high * 1e3:+.3f} mV")
    above = min(highs, key=lambda trial: trial["difference"])
    below = max(lows, key=lambda trial: trial["difference"])
    if below["difference"] >= above["difference"]:
        raise sr.RunError("decisions are not monotonic in the input")
    resolution = 2 * (high - low) / 2 ** len(trials)
    if above["difference"] - below["difference"] > resolution:
        raise sr.RunError(f"bracket {above['difference'] - below['difference']:.3e} V is wider than {resolution:.1e} V")

    # The prior input sits 2 mV to one side, so near the flip its decision has that sign.
    wanted = sign == "+"
    if above["prior_high"] != wanted or below["prior_high"] != wanted:
        raise sr.RunError(f"prior decision near the flip is not {sign}")
    return (above["difference"] + below["difference"]) / 2


def summarize(log):
    """Thresholds by mode and prior sign, and each mode's mean."""
    found = parse_trials(log)
    parts = {}
    for mode in MODES:
        parts[f"{mode}+"] = threshold(found[mode, "+"], "+")
        centre = sum(check_search(found[mode, "+"])) / 2
        parts[f"{mode}-"] = threshold(found[mode, "-"], "-", centre - WINDOW, centre + WINDOW)
    upper = (parts["high+"] + parts["high-"]) / 2
    lower = (parts["low+"] + parts["low-"]) / 2
    return upper, lower, parts


def accept_retries(log):
    """Raise unless every failure in the log is a stopped transient that the deck ran again."""
    bad = sr.failures(log)
    stops = [line for line in bad if STOPPED.search(line)]
    if len(stops) != len(bad):
        raise sr.RunError(f"ngspice failed: {[line for line in bad if line not in stops][0]}")
    retries = len(RETRY.findall(log))
    stopped = sum(1 for line in stops if re.search("too small", line, re.IGNORECASE))
    if stopped != retries:
        raise sr.RunError(f"{stopped} stopped transients against {retries} retries")


def run(folder, text, name="thresholds", minutes=60):
    """A threshold deck's log, allowing the deck's own retries of a stopped transient."""
    path = Path(folder) / f"{name}.log"
    path.unlink(missing_ok=True)
    try:
        return sr.run_deck(folder, name, text, minutes=minutes)
    except sr.RunError as error:
        if not path.exists():
            raise
        log = path.read_text()
        if not RETRY.search(log):
            raise error
        accept_retries(log)
        return log


def thresholds(folder, header, netlist, trim=16):
    """(upper_v, lower_v): whole-comparator thresholds with REFSEL high and low.

    Each mode runs in a deck of its own, side by side. Its trials came out the same to
    the last digit as in one deck that runs both modes in turn.
    """
    logs = sr.parallel(*[
        (lambda mode=mode: run(sr.run_folder(folder, mode), deck(header, netlist, trim, modes=(mode,))))
        for mode in MODES
    ])
    upper, lower, _ = summarize("\n".join(logs))
    return upper, lower
