# ==============================================================================
# bench.py   model bench: block runs, fit, jitter and streams
# ==============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from barsync import measure, waves
from model import ModelError, jitter, period, stream, trim

ROOT     = Path(__file__).resolve().parents[1]
BENCHES  = ROOT / "benches"
FIXTURES = BENCHES / "fixtures.sp"
STAGE    = ROOT / "build" / "xschem" / "cs_stage.spice"

BIT_TIME = stream.BIT_TIME

# ---------------------------------------------------------------- ring runs
# The ring is released at 110 us, as after the logic's start settling, and
# its period is taken over three periods after the logic's 16 us step settling.
RELEASE          = 110e-6
SETTLE           = 16e-6
MEASURED_PERIODS = 3
FIRST_GUESS      = 14e-6
SWEEP_CODES      = (0, 16, 32, 48, 63)
SUPPLY_STEP      = 0.05
TEMP_STEP        = 10.0

# reltol 3e-4 against the configuration's 1e-4 gives the same ring period
# within 0.05 % at tt, ss and ff (Barsync design notes, section 8) for less
# CPU time. A run that stops on its time step is repeated with the
# configuration's options.
FAST_OPTIONS      = ".option reltol=3e-4"
REFERENCE_OPTIONS = "* the configuration's options"

# ---------------------------------------------------------------- edge run
DIN_FROM   = 120e-6
SLEW_FROM  = 113e-6
SLEW_UNTIL = 124.9e-6
LAST_DIN   = 155e-6

# ---------------------------------------------------------------- noise run
NOISE_FROM  = 1e3
NOISE_UNTIL = 1e10

# ---------------------------------------------------------------- streams
STREAM_BITS = 100_000
STREAM_RUN  = 12
STREAM_SEED = 1
DRIFT       = 10.0
TEMP_RANGE  = (-40.0, 85.0)

RUN_TIMEOUT = 900
ERROR_LINE  = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                         r"interrupted|no simulations run", re.IGNORECASE)
STEP_LINE   = re.compile(r"timestep too small", re.IGNORECASE)
TEMP_LINE   = re.compile(r"Doing analysis at TEMP = (\S+)")
PRINT_LINE  = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class StepError(ModelError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- ngspice
class Runner:
    """Fills in deck templates and runs them one at a time."""

    def __init__(self, folder, header, netlist, options):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.options = options
        self.cpu = {}
        self.runs = 0
        self.retries = 0

    def simulate(self, name, template, fields, part):
        try:
            return self.simulate_with(name, template, fields, part, self.options)
        except StepError as error:
            if self.options == REFERENCE_OPTIONS:
                raise ModelError(str(error)) from None
            note(f"  {error}; run again with the configuration's options")
            self.retries += 1
            return self.simulate_with(f"{name}_reference", template, fields, part, REFERENCE_OPTIONS)

    def simulate_with(self, name, template, fields, part, options):
        text = (BENCHES / template).read_text()
        fields = dict(fields, HEADER=self.header, NETLIST=self.netlist, FIXTURES=FIXTURES,
                      OPTIONS=options, DATA=f"{name}.dat")
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            raise ModelError(f"{template}: fields left unfilled: {' '.join(sorted(set(left)))}")

        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / "run.log", "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
            except subprocess.TimeoutExpired:
                raise ModelError(f"{name}: ngspice ran past {RUN_TIMEOUT} s") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.cpu[part] = self.cpu.get(part, 0.0) + cpu
        self.runs += 1

        log_text = (folder / "run.log").read_text(errors="replace")
        if STEP_LINE.search(log_text):
            raise StepError(f"{name}: timestep too small")
        failed = [line.strip() for line in log_text.splitlines() if ERROR_LINE.search(line)]
        if failed:
            raise ModelError(f"{name}: {failed[0]}")
        if result.returncode != 0:
            raise ModelError(f"{name}: ngspice exited with {result.returncode}")
        data = folder / f"{name}.dat"
        if not data.exists():
            raise ModelError(f"{name}: ngspice wrote no {data.name}")
        return log_text, data, cpu


def check_temperature(log_text, temp, name):
    found = [float(value) for value in TEMP_LINE.findall(log_text)]
    if not found or any(abs(value - temp) > 1e-6 for value in found):
        raise ModelError(f"{name}: simulated at {found or 'no'} C, not {temp:g} C")


def whole_ns(seconds):
    return round(seconds * 1e9) * 1e-9


def check_end(columns, stop, name):
    if columns["time"][-1] < stop * (1 - 1e-9):
        raise ModelError(f"{name}: the record ends at {columns['time'][-1]:g} s, not {stop:g} s")


def printed(log_text, name):
    """Value of a quantity that the deck printed as 'name = value'."""
    for line in log_text.splitlines():
        found = PRINT_LINE.match(line)
        if found and found.group(1) == name:
            try:
                return float(found.group(2))
            except ValueError:
                break
    raise ModelError(f"the run printed no {name}")


# ---------------------------------------------------------------- ring period
class Ring:
    """Ring periods on the transistors, one run per condition."""

    def __init__(self, runner, vdd0, temp0):
        self.runner = runner
        self.vdd0 = vdd0
        self.temp0 = temp0
        self.periods = {}

    def guess(self, code):
        known = [(abs(c - code), c, t) for (c, v, temp), t in self.periods.items()]
        if not known:
            return FIRST_GUESS
        _, near, near_period = min(known)
        ratio = (period.BASE_UNITS + near) / (period.BASE_UNITS + code)
        return near_period * ratio ** 1.05 * 1.06

    def period(self, code, vdd=None, temp=None):
        vdd = self.vdd0 if vdd is None else vdd
        temp = self.temp0 if temp is None else temp
        key = (code, round(vdd, 6), round(temp, 6))
        if key not in self.periods:
            self.periods[key] = self.simulate(code, vdd, temp)
        return self.periods[key]

    def simulate(self, code, vdd, temp):
        guess = self.guess(code)
        for attempt in range(2):
            stop = whole_ns(RELEASE + SETTLE + (MEASURED_PERIODS + 1.25) * guess * (1 + attempt))
            name = f"ring_c{code}_v{vdd:.3f}_t{temp:g}" + ("_long" if attempt else "")
            fields = {"CODE": code, "SUPPLY": f"{vdd:.6g}", "TEMP": f"{temp:g}", "STOP": f"{stop * 1e9:.0f}n"}
            log_text, data, cpu = self.runner.simulate(name, "model_ring.sp", fields, "ring")
            check_temperature(log_text, temp, name)
            columns = waves.read_wrdata(data, needed=("time", "clk"))
            check_end(columns, stop, name)
            rises = [t for t in waves.crossings(columns["time"], columns["clk"], vdd / 2) if t >= RELEASE + SETTLE]
            if len(rises) > MEASURED_PERIODS:
                inside = rises[:MEASURED_PERIODS + 1]
                value = measure.mean_period(inside, inside[0], inside[-1], least=MEASURED_PERIODS)
                note(f"  {name}: {value * 1e6:.5f} us, {cpu:.1f} s CPU")
                return value
            note(f"  {name}: {len(rises)} clk edges after the settling, run again longer")
        raise ModelError(f"code {code}, {vdd:g} V, {temp:g} C: too few clk edges for a period")


# ---------------------------------------------------------------- edges
def slope_at(time, values, level, rising, start, stop):
    """Slope at the last crossing of level inside start..stop."""
    found = None
    for index in range(1, len(values)):
        if not start <= time[index] <= stop:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            found = (after - before) / (time[index] - time[index - 1])
    if found is None:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing between {start:g} and {stop:g} s")
    return abs(found)


def edge_figures(columns, vdd, ring_period):
    """Data delays, first-edge offsets and ring slews of the edge run."""
    time = columns["time"]
    half = vdd / 2

    def crossings(name, rising):
        return [t for t in waves.crossings(time, columns[name], half, rising) if t >= DIN_FROM]

    delays = {}
    din_edges = []
    for rising in (True, False):
        sent = crossings("din", rising)
        delayed = crossings("ddin", rising)
        if len(sent) != 2 or len(delayed) != 2:
            raise ModelError(f"{len(sent)} din and {len(delayed)} ddin edges of one direction, 2 expected")
        values = [late - early for early, late in zip(sent, delayed)]
        if any(not 0 < value < BIT_TIME / 2 for value in values):
            raise ModelError("ddin does not follow din within half a bit")
        delays[rising] = sum(values) / len(values)
        din_edges += [(t, rising) for t in sent]
    din_edges.sort()

    releases = crossings("gate", True)
    falls = crossings("gate", False)
    rises = waves.crossings(time, columns["clk"], half)
    offsets = {True: [], False: []}
    for release in releases:
        before = [rising for t, rising in din_edges if t < release]
        if not before:
            raise ModelError(f"gate release at {release:g} s with no din edge before it")
        errors = measure.first_edge_errors_pct([release], falls, rises, BIT_TIME)
        if errors[0] >= 100:
            raise ModelError(f"no clk edge after the gate release at {release:g} s")
        first = min(t for t in rises if t > release)
        offsets[before[-1]].append((first - release - ring_period / 2) / BIT_TIME)
    if len(offsets[True]) != 2 or len(offsets[False]) != 2:
        raise ModelError(f"{len(releases)} gate releases, 2 after each din direction expected")

    slews = []
    for node in ("o1", "o2", "o3"):
        for rising in (True, False):
            slews.append(slope_at(time, columns[node], half, rising, SLEW_FROM, SLEW_UNTIL))
    return {
        "delay_rise": delays[True],
        "delay_fall": delays[False],
        "offset_rise": sum(offsets[True]) / 2,
        "offset_fall": sum(offsets[False]) / 2,
        "slews": slews,
    }


def edges(runner, code, vdd, temp, ring_period):
    stop = whole_ns(LAST_DIN + 0.85 * ring_period + 1e-6)
    name = f"edges_c{code}"
    log_text, data, _ = runner.simulate(name, "model_edges.sp", {"CODE": code, "STOP": f"{stop * 1e9:.0f}n"}, "edges")
    check_temperature(log_text, temp, name)
    columns = waves.read_wrdata(data, needed=("time", "clk", "ddin", "din", "gate", "o1", "o2", "o3"))
    check_end(columns, stop, name)
    return edge_figures(columns, vdd, ring_period)


# ---------------------------------------------------------------- noise
def stage_noise(runner, code, vdd, temp):
    if not STAGE.exists():
        raise ModelError(f"{STAGE} is missing: build the netlists first")
    name = f"noise_c{code}"
    fields = {"STAGE": STAGE, "CODE": code, "SUPPLY": f"{vdd:.6g}", "HALF": f"{vdd / 2:.6g}",
              "FSTART": f"{NOISE_FROM:g}", "FSTOP": f"{NOISE_UNTIL:g}"}
    log_text, data, _ = runner.simulate(name, "model_noise.sp", fields, "noise")
    check_temperature(log_text, temp, name)
    if "Using SPARSE" not in log_text or "Using KLU" in log_text:
        raise ModelError(f"{name}: .noise did not run on the Sparse solver")

    output = printed(log_text, "v(out)")
    if abs(output - vdd / 2) > 0.05 * vdd:
        raise ModelError(f"{name}: the stage output sits at {output:.3f} V, not near its switching point")
    jitter.check_stage_noise(jitter.device_totals(log_text))

    columns = waves.read_wrdata(data, needed=("frequency", "onoise_spectrum"))
    rms = jitter.integrated_rms(columns["frequency"], columns["onoise_spectrum"])
    total = printed(log_text, "onoise_total")
    if abs(rms - total) > 0.02 * total:
        raise ModelError(f"{name}: integrated spectrum {rms:g} V against onoise_total {total:g} V")
    return rms


# ---------------------------------------------------------------- long streams
def streams(model, code, figures, jitter_rms, seed):
    """The worse of a drift of DRIFT degrees either way after calibration.

    A drift that leaves the specification's temperature range (upwards at ff,
    downwards at ss) is run and printed on its own, outside the judged figures.
    """
    bits = stream.run_stream(STREAM_BITS, STREAM_RUN, seed)
    epsilon = max(abs(figures["offset_rise"]), abs(figures["offset_fall"]))
    inside = []
    results = {}
    for sign in (-1, 1):
        temp = model.temp0 + sign * DRIFT
        ring_period = model.period(code, temp=temp)
        receiver = stream.Receiver(ring_period, figures["delay_rise"], figures["delay_fall"],
                                   figures["offset_rise"], figures["offset_fall"], jitter_rms)
        errors = stream.stream_errors(receiver, bits, seed)
        longest = stream.longest_run(receiver, seed)
        alpha = (ring_period - BIT_TIME) / BIT_TIME
        note(f"  drift to {temp:g} C: alpha {alpha * 100:+.3f} %, {errors} bit errors, longest run {longest}")
        case = {
            "stream_bit_errors": errors,
            "longest_run_simulated": longest,
            "longest_run_predicted": stream.predicted_longest_run(alpha, epsilon),
            "drift_alpha_pct": alpha * 100,
            "drift_temp_c": temp,
        }
        if TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
            inside.append((errors, -longest, sign, case))
        else:
            results.update({f"beyond_range_{name}": value for name, value in case.items()})
    if not inside:
        raise ModelError(f"no drift of {DRIFT:g} C from {model.temp0:g} C stays inside the temperature range")
    results.update(max(inside)[3])
    return results


# ---------------------------------------------------------------- bench
def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {' '.join(missing)} (run under signoff)")
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), STREAM_SEED + int(seed))


def run(reference=False):
    header, netlist, folder, vdd, temp, seed = environment()
    runner = Runner(folder, header, netlist, REFERENCE_OPTIONS if reference else FAST_OPTIONS)
    ring = Ring(runner, vdd, temp)
    figures = {}

    note("trim search")
    code, trials = trim.search(ring.period)
    note("  trials: " + ", ".join(f"{c} ({n} counts)" for c, _, n in trials) + f"; code {code}")

    # The run at the trimmed code is held out of the fit: its code is left
    # out of the sweep, and the supply and temperature runs give ratios only.
    note("fit runs")
    sweep = {c: ring.period(c) for c in SWEEP_CODES if c != code}
    supply_runs = {v: ring.period(period.MID_CODE, vdd=v) for v in (vdd - SUPPLY_STEP, vdd + SUPPLY_STEP)}
    temp_runs = {t: ring.period(period.MID_CODE, temp=t) for t in (temp - TEMP_STEP, temp + TEMP_STEP)}
    model = period.fit(sweep, supply_runs, temp_runs, vdd, temp)
    measured = ring.period(code)
    predicted = model.period(code)

    figures.update({
        "trim_code": code,
        "period_transistor_us": measured * 1e6,
        "period_model_us": predicted * 1e6,
        "period_match_pct": period.match_pct(predicted, measured),
        "t32_us": model.t32 * 1e6,
        "k": model.k,
        "supply_coeff_pct_per_v": model.supply_coeff * 100,
        "temp_coeff_ppm_per_c": model.temp_coeff * 1e6,
        "fit_codes": len(sweep),
    })

    note("edge run")
    timing = edges(runner, code, vdd, temp, measured)
    figures.update({
        "delay_rise_us": timing["delay_rise"] * 1e6,
        "delay_fall_us": timing["delay_fall"] * 1e6,
        "delay_skew_ns": (timing["delay_rise"] - timing["delay_fall"]) * 1e9,
        "first_edge_offset_rise_pct": timing["offset_rise"] * 100,
        "first_edge_offset_fall_pct": timing["offset_fall"] * 100,
        "ring_slew_min_v_per_us": min(timing["slews"]) * 1e-6,
    })

    note("noise run")
    noise = stage_noise(runner, code, vdd, temp)
    estimate = jitter.period_jitter(noise, timing["slews"])
    figures.update({
        "stage_noise_estimate_mv": noise * 1e3,
        "jitter_estimate_ns": estimate * 1e9,
    })

    note("long streams")
    before = own_cpu()
    figures.update(streams(model, code, timing, estimate, seed))
    runner.cpu["streams"] = own_cpu() - before

    figures.update({f"cpu_{part}_s": cpu for part, cpu in sorted(runner.cpu.items())})
    figures["cpu_python_s"] = own_cpu()
    figures["cpu_total_s"] = sum(runner.cpu.values()) - runner.cpu["streams"] + own_cpu()
    figures["ngspice_runs"] = runner.runs
    figures["ngspice_reruns"] = runner.retries
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs, fit and long streams of the Barsync model")
    parser.add_argument("--reference", action="store_true",
                        help="run every deck with the configuration's own simulator options")
    args = parser.parse_args(argv)
    try:
        figures = run(args.reference)
    except (ModelError, measure.MeasureError, waves.WaveError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
