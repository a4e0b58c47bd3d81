"""Thresholds of several whole comparators in one deck, each bisected on its own input."""
import re

from .blocks import RunError, selsar_run as sr, thresholds

# 11 steps over +-10 mV resolve 10 uV
STEPS = 11
SPAN = 0.010
MODES = ("high", "low")

PREAMBLE = """\
* comparator thresholds, {count} instances, clocked
{header}
.include {netlist}
.param tcyc={period}

* supplies, bias and reference path shared by every instance
vdd vdd 0 {{vdd}}
vref_src vref_src 0 {{vref}}
rvref vref_src vref 50
iibias 0 ibias 1u
xbias ibias vbp vdd 0 bias
{trim}
xladder vref tap trim4 trim3 trim2 trim1 trim0 vdd 0 trim_ladder
vrefsel lg_refsel 0 {{vdd}}
xwvref vref 0 cparasitic c=150f
xwtap tap 0 cparasitic c=10f

vclk clk_src 0 pulse({{vdd}} 0 {{tcyc/2}} 1n 1n {{tcyc/2 - 1n}} {{tcyc}})
rclk clk_src clk 100
"""

# The held plate is one cap_cmim of the array's total area. Its 19 pF takes the comparator's
# kickback as the array does, at a fraction of the array's nodes.
INSTANCE = """\
* instance {k}
vlevel{k} in{k} 0 {{vref}}
rvin{k} in{k} top{k} 1k
xhold{k} top{k} 0 cap_cmim w=112u l=112u
xwtop{k} top{k} 0 cparasitic c=20f
xrefbuf{k} refsel{k} lg_refsel vdd 0 sg13g2_buf_1
xrefsel{k} vref tap refsel{k} ref{k} vdd 0 refsel
xwref{k} ref{k} 0 cparasitic c=5f
xclklg{k} clk_i{k} clk vdd 0 sg13g2_buf_8
xclkbuf{k} clk_b{k} clk_i{k} vdd 0 sg13g2_buf_4
xwclk{k} clk_b{k} 0 cparasitic c=30f
xcomp{k} top{k} ref{k} clk_b{k} comp{k} vbp vdd 0 comparator
xcompbuf{k} lg_comp{k} comp{k} vdd 0 sg13g2_buf_1
"""

# Each trial decides on the first falling edge after the operating point, with no decision
# before it. That leaves out the memory of a prior decision, which moved the threshold by
# about 17 uV either way in a benches/thresholds.py run at tt, and costs a fifth of its
# simulated time.
CONTROL = """\
.control
set num_threads=1
set numdgt=12
option noinit
option rshunt=1e12
let period = {period}
let judged = 0.5 * period
let judged_read = 0.5 * period + 60e-9
let stop = 0.5 * period + 65e-9
let stop_check = stop - 1e-9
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
  let half = v(vdd) / 2
  set half = $&half
{references}
  destroy all

{resets}
  set step = 0
  repeat {steps}
{levels}
    tran 1n $stop 0 10n
    let reached = time[length(time) - 1]
    if reached lt $stop_check
      echo "retry $name + $step"
      destroy all
      tran 1n $stop 0 1n
    end
{decisions}
    let step = $step + 1
    set step = $&step
    destroy all
  end
end
.endc
.end
"""

REFERENCE = """\
  let reference = v(ref{k})
  set reference{k} = $&reference"""

RESET = """\
  set low{k} = -{span}
  set high{k} = {span}"""

LEVEL = """\
    let middle = ($low{k} + $high{k}) / 2
    set middle{k} = $&middle
    let level = $reference{k} + middle
    alter vlevel{k} dc = $&level"""

DECISION = """\
    meas tran judged_comp find v(comp{k}) at = $judged_read
    meas tran top_at find v(top{k}) at = $judged
    meas tran ref_at find v(ref{k}) at = $judged
    let difference = top_at - ref_at
    let judged_high = judged_comp gt $half
    echo "trial {k} $name $step $middle{k} $&judged_high $&difference"
    if judged_high
      set high{k} = $middle{k}
    else
      set low{k} = $middle{k}
    end"""

TRIAL = re.compile(r"^trial (\d+) (high|low) (\d+) (\S+) ([01])(?:\.0+)? (\S+)\s*$", re.MULTILINE)


def deck(header, netlist, count, trim=16, modes=MODES):
    if count < 1:
        raise RunError("no comparators to bisect")
    values = dict(period=f"{sr.PERIOD:.9e}", span=SPAN, steps=STEPS)
    indices = range(count)
    text = PREAMBLE.format(count=count, header=header.rstrip(), netlist=netlist, trim=sr.trim_sources(trim), **values)
    text += "".join(INSTANCE.format(k=k) for k in indices)
    text += CONTROL.format(
        references="\n".join(REFERENCE.format(k=k) for k in indices),
        resets="\n".join(RESET.format(k=k, **values) for k in indices),
        levels="\n".join(LEVEL.format(k=k) for k in indices),
        decisions="\n".join(DECISION.format(k=k) for k in indices),
        modes=" ".join(thresholds.MODE_NUMBERS[mode] for mode in modes),
        **values,
    )
    return text


def parse(log, count):
    """Per instance and mode, the trials in the order they ran."""
    found = [{mode: [] for mode in MODES} for _ in range(count)]
    for match in TRIAL.finditer(log):
        index, mode, step, offset, judged_high, difference = match.groups()
        if int(index) >= count:
            raise RunError(f"trial of instance {index}, only {count} ran")
        try:
            values = float(offset), float(difference)
        except ValueError as error:
            raise RunError(f"garbled trial line: {match.group(0)!r}") from error
        found[int(index)][mode].append(
            {"step": int(step), "offset": values[0], "high": judged_high == "1", "difference": values[1]})
    for index, trials in enumerate(found):
        for mode, rows in trials.items():
            if [row["step"] for row in rows] != list(range(STEPS)):
                raise RunError(f"instance {index}, {mode} mode: {len(rows)} trials, expected steps 0 to {STEPS - 1}")
    return found


def threshold(trials):
    """Top minus ref at the flip, the midpoint of the closest high and low decisions."""
    low, high = -SPAN, SPAN
    for trial in trials:
        middle = (low + high) / 2
        if abs(trial["offset"] - middle) > SPAN / 2 ** (STEPS + 3):
            raise RunError(f"step {trial['step']} tried {trial['offset']:.6e} V, bisection expects {middle:.6e} V")
        if trial["high"]:
            high = middle
        else:
            low = middle
    highs = [trial["difference"] for trial in trials if trial["high"]]
    lows = [trial["difference"] for trial in trials if not trial["high"]]
    if not highs or not lows:
        raise RunError(f"threshold outside +-{SPAN * 1e3:.0f} mV")
    above, below = min(highs), max(lows)
    if below >= above:
        raise RunError("decisions are not monotonic in the input")
    if above - below > 4 * SPAN / 2 ** STEPS:
        raise RunError(f"bracket {above - below:.3e} V is wider than the search resolves")
    return (above + below) / 2


def offsets(log, count):
    """(upper_v, lower_v) of each instance."""
    return [(threshold(trials["high"]), threshold(trials["low"])) for trials in parse(log, count)]


def run(folder, header, netlist, count, name="comparators", trim=16, minutes=45):
    """Offsets of count comparators, each mode in a deck of its own, side by side."""
    logs = sr.parallel(*[
        (lambda mode=mode: thresholds.run(sr.run_folder(folder, mode), deck(header, netlist, count, trim, modes=(mode,)),
                                          name=name, minutes=minutes))
        for mode in MODES
    ])
    return offsets("\n".join(logs), count)
