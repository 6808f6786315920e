# ==============================================================================
# post.py   figures of the benches from their recorded waveforms
# ==============================================================================

import argparse
import os
import sys

from barsync import measure, waves

BIT_TIME = 10e-6
REFERENCE_HZ = 4e6
ENABLE_AT = 10e-6
PACKET_AT = 0.85e-3
SAMPLE_DELAY = 0.5e-6
FLOP_SAMPLE_DELAY = 1e-6

# q may move from 10 ns before to 20 ns after a rising clk crossing at vdd/2.
# At ss the clk-to-q from that crossing was 0.8 ns with 2 ns edges and 5 ns
# with 240 ns edges, and the lead admits a clock inverter tripping 45 mV low.
FLOP_LEAD = 10e-9
FLOP_WINDOW = 20e-9

# In the whole circuit clk edges are held to 5 ns, so q may lead the clk
# crossing by half an edge at most. A latch that flipped 8 ns early under a
# coarse step (Barsync design notes, section 1.11) is caught.
RECEIVER_LEAD = 2.5e-9


def load_bits(path):
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) != 1 or set(lines[0]) - {"0", "1"}:
        raise measure.MeasureError(f"{path} holds no single line of bits")
    return [int(bit) for bit in lines[0]]


def edges(columns, name, vdd, rising=True):
    return waves.crossings(columns["time"], columns[name], vdd / 2, rising)


def supply_power_uw(columns, vdd, start, stop, currents):
    time = columns["time"]
    total = sum(-waves.average(time, columns[name], start, stop) for name in currents)
    return total * vdd * 1e6


def code_at_end(columns, vdd):
    levels = [columns[f"trim{bit}"][-1] for bit in range(measure.TRIM_BITS)]
    return measure.trim_code(levels, vdd)


def calibration(columns, vdd, enable_at, window_end):
    """Figures of the calibration: code, done time, trimmed period."""
    done = edges(columns, "done", vdd)
    if not done:
        raise measure.MeasureError("done never rises")
    code = code_at_end(columns, vdd)
    rises = edges(columns, "clk", vdd)
    period = measure.mean_period(rises, done[0] + 2 * BIT_TIME, window_end)
    gate_up = edges(columns, "gate", vdd)
    first_release = [t for t in gate_up if t > enable_at][:1]
    start_error = measure.first_edge_errors_pct(first_release, [], rises, BIT_TIME)
    return {
        "trim_code": code,
        "code_margin": measure.code_margin(code),
        "done_time_us": (done[0] - enable_at) * 1e6,
        "period_us": period * 1e6,
        "period_error_pct": measure.period_error_pct(period, BIT_TIME),
        "first_edge_cal_error_pct": measure.worst(start_error, "calibration release"),
        "first_window_count": first_window_count(rises, first_release),
    }, done[0], rises


def first_window_count(rises, first_release, settle=16e-6, exact=False):
    """Reference cycles of the first counted window, as the logic counts them."""
    if not first_release:
        raise measure.MeasureError("the ring is never released")
    after = [t for t in rises if t > first_release[0] + settle]
    if len(after) < 9:
        raise measure.MeasureError("fewer than nine clock edges after the first settling")
    cycles = (after[8] - after[0]) * REFERENCE_HZ
    return cycles if exact else round(cycles)


def cdr(args, vdd):
    columns = waves.read_wrdata(args.data, needed=CDR_VECTORS)
    figures, done_at, rises = calibration(columns, vdd, args.enable_at, args.packet_at)
    bits = load_bits(args.packet)

    din_edges = sorted(edges(columns, "din", vdd) + edges(columns, "din", vdd, rising=False))
    data_edges = sorted(edges(columns, "data", vdd) + edges(columns, "data", vdd, rising=False))
    din_edges = [t for t in din_edges if t >= args.packet_at - BIT_TIME / 4]
    data_edges = [t for t in data_edges if t >= args.packet_at - BIT_TIME / 4]
    if not din_edges or len(din_edges) != len(data_edges):
        raise measure.MeasureError(f"{len(din_edges)} din edges against {len(data_edges)} data edges")
    delays = [late - early for early, late in zip(din_edges, data_edges)]
    delay = sum(delays) / len(delays)

    time = columns["time"]
    taken = [t for t in rises if t >= args.packet_at]
    samples = [int(waves.value_at(time, columns["q"], t + SAMPLE_DELAY) > vdd / 2) for t in taken]
    errors = measure.bit_errors(bits, args.packet_at, BIT_TIME, delay, taken, samples)

    gate_up = [t for t in edges(columns, "gate", vdd) if t > done_at]
    gate_down = [t for t in edges(columns, "gate", vdd, rising=False) if t > done_at]
    first = measure.first_edge_errors_pct(gate_up, gate_down, rises, BIT_TIME)

    stop = args.packet_at + len(bits) * BIT_TIME
    idle = [(done_at + 2 * BIT_TIME, args.packet_at - 1e-6), (din_edges[-1] + 2 * BIT_TIME, time[-1])]
    levels = {round(waves.value_at(time, columns["din"], (low + high) / 2) / vdd) for low, high in idle}
    if levels != {0, 1}:
        raise measure.MeasureError("din does not idle at both levels after done")
    gate_idle = min(v for t, v in zip(time, columns["gate"]) if any(low <= t <= high for low, high in idle))

    q_changes = sorted(edges(columns, "q", vdd) + edges(columns, "q", vdd, rising=False))
    q_changes = [t for t in q_changes if t > rises[0] + FLOP_WINDOW]

    figures.update({
        "bit_errors": len(errors),
        "q_stray_changes": measure.stray_changes(rises, q_changes, FLOP_WINDOW, RECEIVER_LEAD),
        "clk_edge_ns": max(measure.transition_times(time, columns["clk"], vdd)) * 1e9,
        "ddin_edge_ns": max(measure.transition_times(time, columns["data"], vdd)) * 1e9,
        "first_edge_error_pct": measure.worst(first, "gate release after done"),
        "gate_releases": len(gate_up),
        "gate_idle_min_frac": gate_idle / vdd,
        "delay_us": delay * 1e6,
        "active_power_uw": supply_power_uw(columns, vdd, args.packet_at, stop, ("i_vdda", "i_iref")),
    })
    if errors:
        print("missed bits: " + " ".join(str(index) for index in errors), file=sys.stderr)
    return figures


def cal(args, vdd):
    columns = waves.read_wrdata(args.data, needed=CAL_VECTORS)
    figures, _, _ = calibration(columns, vdd, args.enable_at, columns["time"][-1])
    return figures


def cal_data(args, vdd):
    quiet = waves.read_wrdata(args.data, needed=CAL_VECTORS)
    busy = waves.read_wrdata(args.busy, needed=CAL_VECTORS)
    if not edges(quiet, "done", vdd):
        raise measure.MeasureError("done never rises in the quiet run")
    quiet_code = code_at_end(quiet, vdd)

    done = edges(busy, "done", vdd)
    if not done:
        raise measure.MeasureError("done never rises under data")
    code = code_at_end(busy, vdd)
    start = max(done[0], args.data_until) + 2 * BIT_TIME
    period = measure.mean_period(edges(busy, "clk", vdd), start, busy["time"][-1])
    return {
        "code_quiet": quiet_code,
        "code_data": code,
        "code_shift": abs(code - quiet_code),
        "done_time_us": (done[0] - args.enable_at) * 1e6,
        "period_error_pct": measure.period_error_pct(period, BIT_TIME),
    }


def run_cost(args):
    """CPU minutes and accepted time points of a whole-circuit run.

    The CPU is what scripts/ngspice_cpu.sh read from the kernel at the end of
    the run; each row of a wrdata record is one accepted time point.
    """
    try:
        with open(args.cpu) as handle:
            seconds = float(handle.read())
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"no CPU time of the run: {error}") from error
    records = [args.data]
    if args.bench == "cal_data":
        records.append(args.busy)
    if args.bench == "trim_range":
        records.append(args.top)
    points = 0
    for name in records:
        with open(name) as handle:
            points += sum(1 for line in handle if line.strip()) - 1
    return {"cpu_min": seconds / 60, "time_points": points}


def pdn(args, vdd):
    columns = waves.read_wrdata(args.data, needed=("time", "iref", "i_vdda", "i_iref"))
    time = columns["time"]
    start = time[-1] - args.window
    current = -sum(waves.average(time, columns[name], start, time[-1]) for name in ("i_vdda", "i_iref"))
    iref = [v for t, v in zip(time, columns["iref"]) if t >= start]
    return {
        "pdn_current_na": current * 1e9,
        "iref_low_v": min(iref),
        "iref_high_v": max(iref),
    }


def settle(args, vdd):
    """First counted window after the start settling time against a repeated one."""
    columns = waves.read_wrdata(args.data, needed=("time", "clk"))
    rises = edges(columns, "clk", vdd)
    first = first_window_count(rises, [args.release_at], exact=True)
    later = [t for t in rises if t > args.steady_from]
    if len(later) < 9:
        raise measure.MeasureError("fewer than nine clock edges in the repeated window")
    repeated = (later[8] - later[0]) * REFERENCE_HZ
    return {
        "first_window_count": first,
        "repeated_window_count": repeated,
        "settle_error_pct": abs(first - repeated) / repeated * 100,
    }


def drift(args, vdd):
    figures = settle(args, vdd)
    periods = {}
    for label, name in (("run", args.data), ("room", args.room)):
        columns = waves.read_wrdata(name, needed=("time", "clk"))
        periods[label] = measure.mean_period(edges(columns, "clk", vdd), args.steady_from, columns["time"][-1])
    figures["period_run_us"] = periods["run"] * 1e6
    figures["period_room_us"] = periods["room"] * 1e6
    figures["drift_pct"] = abs(periods["run"] - periods["room"]) / periods["room"] * 100
    return figures


def releases_and_period(columns, vdd, release_at):
    """Gate releases after release_at, and the ring's own period in the longest of them."""
    rises = edges(columns, "clk", vdd)
    releases = [t for t in edges(columns, "gate", vdd) if t > release_at]
    falls = [t for t in edges(columns, "gate", vdd, rising=False) if t > release_at]
    if not releases:
        raise measure.MeasureError("the gate is never released by a din edge")

    # the first edge is left out
    spans = [(next((f for f in falls if f > r), columns["time"][-1]) - r, r) for r in releases]
    length, start = max(spans)
    inside = [t for t in rises if start < t < start + length][1:]
    period = measure.mean_period(inside, start, start + length)
    return rises, releases, falls, period


def core(args, vdd):
    columns = waves.read_wrdata(args.data, needed=("time", "clk", "gate"))
    rises, releases, falls, period = releases_and_period(columns, vdd, args.release_at)
    errors = measure.first_edge_errors_pct(releases, falls, rises, period)
    return {
        "first_edge_error_pct": measure.worst(errors, "gate release"),
        "period_us": period * 1e6,
        "gate_releases": len(releases),
    }


def trim_edge(args, vdd):
    """First edge against Tb/2 at the code that the bench's search found."""
    columns = waves.read_wrdata(args.data, needed=TRIM_VECTORS + ("gate",))
    rises, releases, falls, period = releases_and_period(columns, vdd, args.release_at)
    against_bit = measure.first_edge_errors_pct(releases, falls, rises, BIT_TIME)
    against_ring = measure.first_edge_errors_pct(releases, falls, rises, period)
    return {
        "trim_code": code_at_end(columns, vdd),
        "period_us": period * 1e6,
        "period_error_pct": measure.period_error_pct(period, BIT_TIME),
        "first_edge_error_pct": measure.worst(against_bit, "gate release"),
        "first_edge_ring_pct": measure.worst(against_ring, "gate release"),
        "gate_releases": len(releases),
    }


def pulse(args, vdd):
    """Gate releases and lost bits that short din pulses cause."""
    columns = waves.read_wrdata(args.data, needed=("time", "clk", "ddin", "din", "q", "gate", "tbit"))
    time = columns["time"]
    bit_time = columns["tbit"][0]
    if not bit_time > 0:
        raise measure.MeasureError("the record holds no bit time")

    # A pulse is an edge pair closer than a tenth of a bit, every other edge is real.
    din_edges = sorted((t, rising) for rising in (True, False)
                       for t in edges(columns, "din", vdd, rising) if t > args.release_at)
    real, pulses = [], []
    index = 0
    while index < len(din_edges):
        if index + 1 < len(din_edges) and din_edges[index + 1][0] - din_edges[index][0] < bit_time / 10:
            pulses.append(din_edges[index][0])
            index += 2
        else:
            real.append(din_edges[index])
            index += 1
    if len(real) < 2 or not pulses:
        raise measure.MeasureError(f"{len(real)} real din edges and {len(pulses)} pulses, a run and a pulse needed")

    # Every real edge must clear the ring and release it within half a bit.
    releases = [t for t in edges(columns, "gate", vdd) if t > args.release_at]
    falls = [t for t in edges(columns, "gate", vdd, rising=False) if t > args.release_at]
    own = []
    missed = 0
    for edge, _ in real:
        fall = next((t for t in falls if edge <= t < edge + bit_time / 2), None)
        release = next((t for t in releases if fall is not None and fall < t < edge + bit_time / 2), None)
        if release is None:
            missed += 1
        else:
            own.append(release)

    # sent bits between the first and the last real edge
    bits = []
    for (edge, rising), (following, _) in zip(real, real[1:]):
        bits += [int(rising)] * round((following - edge) / bit_time)
    ddin_edges = {rising: edges(columns, "ddin", vdd, rising) for rising in (True, False)}
    delays = []
    for edge, rising in real:
        later = [t for t in ddin_edges[rising] if t > edge]
        if not later:
            raise measure.MeasureError(f"ddin does not follow the din edge at {edge:g} s")
        delays.append(later[0] - edge)
    delay = sum(delays) / len(delays)

    rises = edges(columns, "clk", vdd)
    taken = [t for t in rises if real[0][0] <= t <= time[-1] - SAMPLE_DELAY]
    samples = [int(waves.value_at(time, columns["q"], t + SAMPLE_DELAY) > vdd / 2) for t in taken]
    errors = measure.bit_errors(bits, real[0][0], bit_time, delay, taken, samples)
    first = measure.first_edge_errors_pct(own, falls, rises, bit_time)
    if errors:
        print("lost bits: " + " ".join(str(index) for index in errors), file=sys.stderr)
    return {
        "pulse_releases": len(releases) - len(own),
        "bits_lost": len(errors),
        "edges_missed": missed,
        "pulses": len(pulses),
        "bit_time_us": bit_time * 1e6,
        "first_edge_error_pct": measure.worst(first, "gate release after a din edge"),
    }


def trim_sweep(args, vdd):
    columns = waves.read_wrdata(args.data, needed=("time", "clk"))
    rises = edges(columns, "clk", vdd)
    period = measure.mean_period(rises, args.steady_from, columns["time"][-1])
    return {"period_us": period * 1e6}


def trim_range(args, vdd):
    """Periods at codes 0 and 63 of one sample, and the code for Tb between them."""
    if args.base is None:
        raise measure.MeasureError("no base: give --base, the units of the base mirror")
    if args.periods < 1:
        raise measure.MeasureError("--periods must be at least 1")
    periods = []
    for name, code in ((args.data, 0), (args.top, measure.TRIM_TOP)):
        columns = waves.read_wrdata(name, needed=TRIM_VECTORS)
        found = code_at_end(columns, vdd)
        if found != code:
            raise measure.MeasureError(f"{name} ran at code {found}, not {code}")
        rises = edges(columns, "clk", vdd)
        periods.append(measure.mean_period(rises, args.steady_from, columns["time"][-1], least=args.periods))
    k, code = measure.code_for_period(*periods, args.base, BIT_TIME)
    return {
        "period_code0_us": periods[0] * 1e6,
        f"period_code{measure.TRIM_TOP}_us": periods[1] * 1e6,
        "k": k,
        "code_for_tb": code,
    }


def logic_level(value, vdd):
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    return None


def flop(args, vdd):
    figures = {}
    for label, name in (("slow", args.data), ("sharp", args.sharp)):
        columns = waves.read_wrdata(name, needed=("time", "clk", "d", "q"))
        time = columns["time"]
        rises = edges(columns, "clk", vdd)
        if len(rises) != args.clock_edges:
            raise measure.MeasureError(f"{name}: {len(rises)} rising clk edges, expected {args.clock_edges}")

        expected = []
        taken = []
        for index, rise in enumerate(rises):
            read_at = rise + FLOP_SAMPLE_DELAY
            if index + 1 < len(rises) and read_at >= rises[index + 1]:
                raise measure.MeasureError(f"{name}: clk edges at {rise:g} s come too close to read q")
            level = logic_level(waves.value_at(time, columns["d"], rise), vdd)
            if level is None:
                raise measure.MeasureError(f"{name}: d is no logic level at the clk edge at {rise:g} s")
            expected.append(level)
            taken.append(logic_level(waves.value_at(time, columns["q"], read_at), vdd))

        # The operating point leaves the slave latch near its metastable point,
        # so q is judged only once the first rising edge has loaded it.
        changes = sorted(edges(columns, "q", vdd) + edges(columns, "q", vdd, rising=False))
        changes = [t for t in changes if t > rises[0] + FLOP_WINDOW]
        figures[f"wrong_samples_{label}"] = measure.wrong_samples(expected, taken)
        figures[f"stray_changes_{label}"] = measure.stray_changes(rises, changes, FLOP_WINDOW, FLOP_LEAD)
        figures[f"clock_edges_{label}"] = len(rises)
    return figures


TRIM_VECTORS = ("time", "clk") + tuple(f"trim{bit}" for bit in range(measure.TRIM_BITS))
CAL_VECTORS = TRIM_VECTORS + ("done", "gate")
CDR_VECTORS = CAL_VECTORS + ("din", "data", "q", "i_vdda", "i_iref")
BENCHES = {"cdr": cdr, "cal": cal, "cal_data": cal_data, "drift": drift, "settle": settle, "pdn": pdn, "flop": flop,
           "core": core, "trim_edge": trim_edge, "pulse": pulse, "trim_sweep": trim_sweep, "trim_range": trim_range}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a Barsync bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--data", required=True, help="wrdata file, relative to SIGNOFF_DIR when set")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--packet", default="tests/cases/packet64.txt")
    parser.add_argument("--enable-at", type=float, default=ENABLE_AT)
    parser.add_argument("--packet-at", type=float, default=PACKET_AT)
    parser.add_argument("--window", type=float, default=20e-6)
    parser.add_argument("--room", default="drift_27.dat", help="drift: the 27 C record")
    parser.add_argument("--busy", default="cal_data.dat", help="cal_data: the record under data")
    parser.add_argument("--data-until", type=float, default=0.9e-3)
    parser.add_argument("--top", default="trim_high.dat", help="trim_range: the record at code 63")
    parser.add_argument("--base", type=float, default=None, help="trim_range: base of the bias mirror, in units")
    parser.add_argument("--periods", type=int, default=2, help="trim_range: whole periods after --steady-from")
    parser.add_argument("--release-at", type=float, default=110e-6)
    parser.add_argument("--steady-from", type=float, default=250e-6)
    parser.add_argument("--cost", action="store_true", help="print cpu_min and time_points of the run")
    parser.add_argument("--cpu", default="cpu_seconds.txt", help="--cost: the file of scripts/ngspice_cpu.sh")
    parser.add_argument("--sharp", default="flop_sharp.dat", help="flop: the record with sharp clk edges")
    parser.add_argument("--clock-edges", type=int, default=200, help="flop: rising clk edges in each record")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        args.data = os.path.join(os.environ["SIGNOFF_DIR"], args.data)
        args.room = os.path.join(os.environ["SIGNOFF_DIR"], args.room)
        args.busy = os.path.join(os.environ["SIGNOFF_DIR"], args.busy)
        args.top = os.path.join(os.environ["SIGNOFF_DIR"], args.top)
        args.sharp = os.path.join(os.environ["SIGNOFF_DIR"], args.sharp)
        args.cpu = os.path.join(os.environ["SIGNOFF_DIR"], args.cpu)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        parser.error("no supply: give --vdd or set SIGNOFF_VDD")

    try:
        figures = BENCHES[args.bench](args, vdd)
        if args.cost:
            figures.update(run_cost(args))
    except (measure.MeasureError, waves.WaveError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
