# ==============================================================================
# test_post.py   bench figures from synthetic records with known answers
# ==============================================================================

import bisect

import pytest

from barsync import post
from barsync import pulses as pulses_module

VDD = 1.2
TB = 10e-6
EDGE = 10e-9
ENABLE = 10e-6
RELEASE = 110e-6
DONE = 700e-6
PACKET = 1.05e-3
DELAY = 1.6e-6
STOP = 1.75e-3


class Signal:
    """Logic waveform from (time, level) steps with linear edges."""

    def __init__(self, start, steps=()):
        self.times = [0.0]
        self.levels = [start]
        for time, level in steps:
            self.set(time, level)

    def set(self, time, level):
        if level != self.levels[-1]:
            self.times.append(time)
            self.levels.append(level)

    def at(self, time):
        index = bisect.bisect_right(self.times, time) - 1
        level = self.levels[index]
        if index > 0 and time - self.times[index] < EDGE:
            share = (time - self.times[index]) / EDGE
            level = self.levels[index - 1] + share * (level - self.levels[index - 1])
        return level * VDD


def record(tmp_path, period=10.1e-6, flip=None, code=30, power_na=(800.0, 100.0), stray=None, early=None):
    bits = post.load_bits("tests/cases/packet64.txt")
    din = Signal(1 - bits[0])
    for index, bit in enumerate(bits):
        din.set(PACKET + index * TB, bit)
    data = Signal(din.levels[0], [(t + DELAY, v) for t, v in zip(din.times[1:], din.levels[1:])])

    releases = [RELEASE] + [t + DELAY for t in din.times[1:]]
    gate = Signal(0, [(RELEASE, 1)])
    for t in din.times[1:]:
        gate.set(t, 0)
        gate.set(t + DELAY, 1)
    clock = Signal(0)
    rises = []
    for number, release in enumerate(releases):
        end = releases[number + 1] - DELAY if number + 1 < len(releases) else STOP
        rise = release + period / 2
        while rise < end - EDGE:
            clock.set(rise, 1)
            clock.set(min(rise + period / 2, end), 0)
            rises.append(rise)
            rise += period
    q = Signal(0)
    for rise in rises:
        value = int(data.at(rise) > VDD / 2)
        if flip is not None and abs(rise - (PACKET + DELAY + (flip + 0.5) * TB)) < TB / 2:
            value = 1 - value
        lead = 13e-9 if early is not None and abs(rise - (PACKET + DELAY + (early + 0.5) * TB)) < TB / 2 else 0.0
        q.set(rise + 1e-9 - lead, value)
    if stray is not None:
        # a pulse on q with no clock edge, as a latch flipping and back
        index = bisect.bisect_right(q.times, stray) - 1
        level = q.levels[index]
        steps = list(zip(q.times, q.levels))
        steps = sorted(steps + [(stray, 1 - level), (stray + 50e-9, level)])
        q = Signal(0, steps[1:])

    done = Signal(0, [(DONE, 1)])
    grid = sorted({0.0, STOP} | {t + d for s in (din, data, gate, clock, q, done) for t in s.times
                                for d in (0.0, EDGE)} | {k * 20e-6 for k in range(88)})
    grid = [t for t in grid if t <= STOP]
    names = ["clk", "data", "din", "q", "done", "gate"] + [f"trim{b}" for b in range(6)] + ["i_vdda", "i_iref"]
    path = tmp_path / "cdr.dat"
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for t in grid:
            values = [clock.at(t), data.at(t), din.at(t), q.at(t), done.at(t), gate.at(t)]
            values += [VDD if code >> b & 1 else 0.0 for b in range(6)]
            values += [-power_na[0] * 1e-9, -power_na[1] * 1e-9]
            handle.write(f"{t:.12e} " + " ".join(f"{v:.6e}" for v in values) + "\n")
    return path


def figures(path, bench="cdr"):
    args = post.argparse.Namespace(data=str(path), packet="tests/cases/packet64.txt",
                                   enable_at=ENABLE, packet_at=PACKET)
    return post.BENCHES[bench](args, VDD)


def test_cdr_clean_record(tmp_path):
    result = figures(record(tmp_path))
    assert result["bit_errors"] == 0
    assert result["trim_code"] == 30
    assert result["code_margin"] == 30
    assert result["period_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["done_time_us"] == pytest.approx(690, abs=0.1)
    assert result["first_edge_error_pct"] == pytest.approx(0.5, abs=0.02)
    assert result["delay_us"] == pytest.approx(1.6, abs=0.01)
    assert result["active_power_uw"] == pytest.approx(1.08, rel=1e-3)
    assert result["gate_idle_min_frac"] == pytest.approx(1.0)
    assert result["q_stray_changes"] == 0
    assert result["clk_edge_ns"] == pytest.approx(0.8 * EDGE * 1e9, rel=1e-3)
    assert result["ddin_edge_ns"] == pytest.approx(0.8 * EDGE * 1e9, rel=1e-3)


def test_cdr_counts_q_change_with_clk_low(tmp_path):
    result = figures(record(tmp_path, stray=PACKET + 25.3 * TB))
    assert result["q_stray_changes"] == 2  # both edges of the pulse


def test_cdr_counts_q_change_before_clk_edge(tmp_path):
    # bit 2 of the packet is a 1 after a 0, so q moves there, 8 ns before clk
    result = figures(record(tmp_path, early=2))
    assert result["q_stray_changes"] == 1
    assert result["bit_errors"] == 0


def test_cdr_counts_a_wrong_sample(tmp_path):
    assert figures(record(tmp_path, flip=20))["bit_errors"] == 1


def test_cdr_slow_clock_misses_bits(tmp_path):
    result = figures(record(tmp_path, period=11.5e-6))
    assert result["bit_errors"] > 0
    assert result["period_error_pct"] == pytest.approx(15.0, abs=0.01)


def test_cdr_rejects_truncated_record(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(post.measure.MeasureError):
        figures(path)


# ---------------------------------------------------------------- flip-flop
def flop_record(path, edges=6, stray_at=None, wrong_at=None):
    """clk rising every 10 us from 5 us, d toggled 2.5 us after every other edge."""
    clk, d, q = Signal(0), Signal(0), Signal(0)
    level = 0
    for index in range(edges):
        rise = 5e-6 + index * 10e-6
        clk.set(rise, 1)
        clk.set(rise + 5e-6, 0)
        sampled = 1 - level if index == wrong_at else level
        q.set(rise + 2e-9, sampled)
        if index % 2 == 1:
            level = 1 - level
            d.set(rise + 2.5e-6, level)
    if stray_at is not None:
        q.set(stray_at, 1 - q.levels[-1])
    grid = sorted({0.0, 70e-6} | {t + e for s in (clk, d, q) for t in s.times for e in (0.0, EDGE)}
                  | {k * 1e-6 for k in range(70)})
    with open(path, "w") as handle:
        handle.write("time clk d q\n")
        for t in grid:
            handle.write(f"{t:.12e} {clk.at(t):.6e} {d.at(t):.6e} {q.at(t):.6e}\n")
    return path


def flop_figures(tmp_path, edges=6, **slow):
    args = post.argparse.Namespace(data=str(flop_record(tmp_path / "slow.dat", edges, **slow)),
                                   sharp=str(flop_record(tmp_path / "sharp.dat", edges)),
                                   clock_edges=edges)
    return post.BENCHES["flop"](args, VDD)


def test_flop_clean_records(tmp_path):
    result = flop_figures(tmp_path)
    assert result == {"wrong_samples_slow": 0, "stray_changes_slow": 0, "clock_edges_slow": 6,
                      "wrong_samples_sharp": 0, "stray_changes_sharp": 0, "clock_edges_sharp": 6}


def test_flop_counts_a_wrong_sample(tmp_path):
    result = flop_figures(tmp_path, wrong_at=3)
    assert result["wrong_samples_slow"] >= 1
    assert result["wrong_samples_sharp"] == 0


def test_flop_counts_a_change_with_clk_low(tmp_path):
    result = flop_figures(tmp_path, stray_at=62e-6)
    assert result["stray_changes_slow"] == 1
    assert result["stray_changes_sharp"] == 0


def test_flop_rejects_missing_edges(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.BENCHES["flop"](post.argparse.Namespace(
            data=str(flop_record(tmp_path / "a.dat", 5)), sharp=str(flop_record(tmp_path / "b.dat", 6)),
            clock_edges=6), VDD)


# ---------------------------------------------------------------- core
def core_record(path, period=9e-6, offsets=(0.0, 0.0, 0.0), released=True):
    """gate released at 200, 230 and 260 us; the last release runs 100 us."""
    releases = [200e-6, 230e-6, 260e-6]
    stops = [225e-6, 255e-6, 360e-6]
    gate, clk = Signal(0, [(110e-6, 1), (150e-6 + 1e-6, 0)]), Signal(0)
    for release, stop, offset in zip(releases, stops, offsets):
        if released:
            gate.set(release, 1)
        rise = release + period / 2 + offset
        while rise < stop - period / 2:
            clk.set(rise, 1)
            clk.set(rise + period / 2, 0)
            rise += period
        gate.set(stop, 0)
    return write_signals(path, {0.0, 400e-6} | {k * 1e-6 for k in range(400)}, clk=clk, gate=gate)


def write_signals(path, times, **signals):
    """A wrdata record of the signals at the given times and around each of their edges."""
    grid = sorted(set(times) | {t + e for s in signals.values() for t in s.times for e in (0.0, EDGE)})
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *signals]) + "\n")
        for t in grid:
            handle.write(" ".join([f"{t:.12e}"] + [f"{s.at(t):.6e}" for s in signals.values()]) + "\n")
    return path


def core_figures(path, bench="core"):
    args = post.argparse.Namespace(data=str(path), release_at=150e-6)
    return post.BENCHES[bench](args, VDD)


def test_core_known_offset(tmp_path):
    result = core_figures(core_record(tmp_path / "core.dat", offsets=(0.18e-6, 0.0, 0.0)))
    assert result["period_us"] == pytest.approx(9.0, rel=1e-4)
    assert result["first_edge_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["gate_releases"] == 3


def test_core_picks_the_worst_release_in_either_order(tmp_path):
    early = core_figures(core_record(tmp_path / "a.dat", offsets=(0.27e-6, 0.09e-6, 0.0)))
    late = core_figures(core_record(tmp_path / "b.dat", offsets=(0.09e-6, 0.27e-6, 0.0)))
    assert early["first_edge_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert late["first_edge_error_pct"] == pytest.approx(3.0, abs=0.01)


def test_core_rejects_a_record_without_releases(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        core_figures(core_record(tmp_path / "core.dat", released=False))


def trim_edge_record(path, period=9.8e-6, offsets=(0.0, 0.0, 0.0), code=26, trim=True):
    """core_record with the trim pins held at the code."""
    core_record(path, period=period, offsets=offsets)
    with open(path) as handle:
        header, *rows = handle.read().splitlines()
    names = [f"trim{bit}" for bit in range(6)] if trim else []
    levels = [f"{VDD * ((code >> bit) & 1):.6e}" for bit in range(6)] if trim else []
    with open(path, "w") as handle:
        handle.write(" ".join([header, *names]) + "\n")
        for row in rows:
            handle.write(" ".join([row, *levels]) + "\n")
    return path


def trim_edge_figures(path):
    return core_figures(path, bench="trim_edge")


def test_trim_edge_known_offset_against_bit_and_ring(tmp_path):
    result = trim_edge_figures(trim_edge_record(tmp_path / "edge.dat", offsets=(0.3e-6, 0.0, 0.0)))
    assert result["trim_code"] == 26
    assert result["period_us"] == pytest.approx(9.8, rel=1e-4)
    assert result["period_error_pct"] == pytest.approx(2.0, abs=0.01)
    # 4.9 + 0.3 us after the release: 2 % of Tb from Tb/2, 3.06 % of the ring's own period
    assert result["first_edge_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["first_edge_ring_pct"] == pytest.approx(0.3 / 9.8 * 100, abs=0.01)


def test_trim_edge_picks_the_worst_release_in_either_order(tmp_path):
    early = trim_edge_figures(trim_edge_record(tmp_path / "a.dat", period=10.2e-6, offsets=(-0.5e-6, 0.2e-6, 0.0)))
    late = trim_edge_figures(trim_edge_record(tmp_path / "b.dat", period=10.2e-6, offsets=(0.2e-6, -0.5e-6, 0.0)))
    # 5.1 - 0.5 us is 4 % of Tb early, 5.1 + 0.2 us 3 % late
    assert early["first_edge_error_pct"] == pytest.approx(4.0, abs=0.01)
    assert late["first_edge_error_pct"] == pytest.approx(4.0, abs=0.01)


def test_trim_edge_rejects_a_record_without_trim_levels(tmp_path):
    with pytest.raises(post.waves.WaveError):
        trim_edge_figures(trim_edge_record(tmp_path / "edge.dat", trim=False))


def settle_record(path, early_period=10.1e-6, period=10e-6, stop=400e-6):
    """Ring released at 110 us, at early_period until 240 us and period after it."""
    clk, rise = Signal(0), RELEASE + 1e-6
    while rise < stop:
        step = early_period if rise < 240e-6 else period
        clk.set(rise, 1)
        clk.set(rise + step / 2, 0)
        rise += step
    return write_signals(path, {0.0, stop}, clk=clk)


def settle_figures(path):
    args = post.argparse.Namespace(data=str(path), release_at=RELEASE, steady_from=250e-6)
    return post.BENCHES["settle"](args, VDD)


def test_settle_known_error(tmp_path):
    result = settle_figures(settle_record(tmp_path / "settle.dat"))
    assert result["first_window_count"] == pytest.approx(323.2, abs=0.01)
    assert result["repeated_window_count"] == pytest.approx(320.0, abs=0.01)
    assert result["settle_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_settle_error_is_unsigned(tmp_path):
    fast = settle_figures(settle_record(tmp_path / "fast.dat", early_period=9.9e-6))
    assert fast["settle_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_settle_rejects_a_short_record(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        settle_figures(settle_record(tmp_path / "short.dat", stop=300e-6))


# ---------------------------------------------------------------- run cost
def cost_args(tmp_path, bench="cal", cpu="672.0\n"):
    """Records of 4 and 3 rows (write_signals adds a row one edge after t = 0)."""
    data = write_signals(tmp_path / "cal.dat", {0.0, 1e-6, 2e-6}, clk=Signal(0))
    busy = write_signals(tmp_path / "busy.dat", {0.0, 1e-6}, clk=Signal(0))
    path = tmp_path / "cpu_seconds.txt"
    if cpu is not None:
        path.write_text(cpu)
    return post.argparse.Namespace(bench=bench, data=str(data), busy=str(busy), cpu=str(path))


def test_run_cost_reads_cpu_and_counts_points(tmp_path):
    assert post.run_cost(cost_args(tmp_path)) == {"cpu_min": pytest.approx(11.2), "time_points": 4}


def test_run_cost_counts_both_records_of_cal_data(tmp_path):
    assert post.run_cost(cost_args(tmp_path, bench="cal_data"))["time_points"] == 7


@pytest.mark.parametrize("cpu", [None, "", "ngspice_cpu.sh: no ngspice process\n"])
def test_run_cost_rejects_a_missing_cpu_time(tmp_path, cpu):
    with pytest.raises(post.measure.MeasureError):
        post.run_cost(cost_args(tmp_path, cpu=cpu))


# ---------------------------------------------------------------- trim range
SETTLED = 126e-6


def trim_record(path, period, code, rises=3, first=None):
    """Ring released at 110 us and stopped at the given rising edge after 126 us.

    first, when given, is the period of the edges before 126 us, as a ring
    still starting up.
    """
    clk, rise, count = Signal(0), RELEASE + period / 2, 0
    while count < rises:
        clk.set(rise, 1)
        if rise > SETTLED:
            count += 1
            if count == rises:
                break
        clk.set(rise + period / 2, 0)
        rise += period if first is None or rise + period > SETTLED else first
    levels = {f"trim{bit}": Signal(code >> bit & 1) for bit in range(6)}
    return write_signals(path, {0.0}, clk=clk, **levels)


def trim_args(tmp_path, code_for_tb, k, base=78.0, codes=(0, 63), rises=(3, 3)):
    """Records whose periods follow (base + code)^-k and pass Tb at code_for_tb."""
    periods = [TB * ((base + code_for_tb) / (base + code)) ** k for code in (0, 63)]
    return post.argparse.Namespace(data=str(trim_record(tmp_path / "low.dat", periods[0], codes[0], rises[0])),
                                   top=str(trim_record(tmp_path / "high.dat", periods[1], codes[1], rises[1])),
                                   base=base, steady_from=SETTLED, periods=2)


def trim_figures(tmp_path, code_for_tb, k, **given):
    return post.BENCHES["trim_range"](trim_args(tmp_path, code_for_tb, k, **given), VDD)


@pytest.mark.parametrize("code_for_tb, k", [(23.0, 0.97), (5.5, 0.95), (56.0, 1.03)])
def test_trim_range_known_code(tmp_path, code_for_tb, k):
    result = trim_figures(tmp_path, code_for_tb, k)
    assert result["k"] == pytest.approx(k, rel=1e-4)
    assert result["code_for_tb"] == pytest.approx(code_for_tb, abs=0.01)
    assert result["period_code0_us"] == pytest.approx(10 * ((78 + code_for_tb) / 78) ** k, rel=1e-5)
    assert result["period_code63_us"] == pytest.approx(10 * ((78 + code_for_tb) / 141) ** k, rel=1e-5)


def test_trim_range_reaches_past_either_end(tmp_path):
    assert trim_figures(tmp_path, -3.0, 1.0)["code_for_tb"] == pytest.approx(-3.0, abs=0.01)
    assert trim_figures(tmp_path, 70.0, 1.0)["code_for_tb"] == pytest.approx(70.0, abs=0.01)


def test_trim_range_follows_the_base(tmp_path):
    assert trim_figures(tmp_path, 20.0, 0.96, base=67.0)["code_for_tb"] == pytest.approx(20.0, abs=0.01)


def test_trim_range_leaves_out_the_start_up(tmp_path):
    args = trim_args(tmp_path, 23.0, 0.97)
    args.top = str(trim_record(tmp_path / "slow_start.dat", 7.0e-6, 63, first=7.5e-6))
    assert post.BENCHES["trim_range"](args, VDD)["period_code63_us"] == pytest.approx(7.0, rel=1e-5)


def test_trim_range_rejects_a_record_at_another_code(tmp_path):
    # the second run still at code 0, as when alterparam is not followed by reset
    with pytest.raises(post.measure.MeasureError):
        trim_figures(tmp_path, 23.0, 0.97, codes=(0, 0))


@pytest.mark.parametrize("rises", [(2, 3), (3, 2), (0, 3)])
def test_trim_range_rejects_a_record_with_too_few_periods(tmp_path, rises):
    with pytest.raises(post.measure.MeasureError):
        trim_figures(tmp_path, 23.0, 0.97, rises=rises)


def test_trim_range_rejects_a_ring_that_never_starts(tmp_path):
    args = trim_args(tmp_path, 23.0, 0.97)
    levels = {f"trim{bit}": Signal(1) for bit in range(6)}
    args.top = str(write_signals(tmp_path / "dead.dat", {0.0, 400e-6}, clk=Signal(0), **levels))
    with pytest.raises(post.measure.MeasureError):
        post.BENCHES["trim_range"](args, VDD)


def test_trim_range_rejects_a_missing_record(tmp_path):
    args = trim_args(tmp_path, 23.0, 0.97)
    args.top = str(tmp_path / "absent.dat")
    with pytest.raises(post.waves.WaveError):
        post.BENCHES["trim_range"](args, VDD)


def test_trim_range_rejects_a_trim_that_does_not_shorten_the_period(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        trim_figures(tmp_path, 23.0, -0.5)


def test_trim_range_needs_the_base(tmp_path):
    args = trim_args(tmp_path, 23.0, 0.97)
    args.base = None
    with pytest.raises(post.measure.MeasureError):
        post.BENCHES["trim_range"](args, VDD)


def test_run_cost_counts_both_records_of_trim_range(tmp_path):
    args = cost_args(tmp_path, bench="trim_range")
    args.top = args.busy
    assert post.run_cost(args)["time_points"] == 7

# ---------------------------------------------------------------- din pulses
class Constant:
    """A level that never changes, for the bit time column."""

    times = [0.0]

    def __init__(self, value):
        self.value = value

    def at(self, time):
        return self.value


def pulse_record(path, releasing=(), missed=(), pulses=True, bit_time=7e-6):
    """The din of barsync/pulses.py from 115 us, with a ring that obeys the detector.

    ddin follows each real din edge by 2.5 us, and the edge holds the gate low
    from 0.4 us after it until ddin moves. A pulse in releasing, given as
    (run, place index) and later than the hold, clears the ring for its own
    width, and the run of a real edge in missed leaves the ring running.
    """
    start, delay, hold, edge = 115e-6, 2.5e-6, 0.4e-6, 20e-9
    din, ddin = Signal(0), Signal(0)
    holds = []
    level = 0
    for run, places in enumerate(pulses_module.runs() + [[]]):
        at = start + run * pulses_module.RUN_BITS * bit_time
        level = 1 - level
        din.set(at, level)
        ddin.set(at + delay, level)
        if run not in missed:
            holds.append((at + hold, at + delay))
        for index, (width, place) in enumerate(places if pulses else []):
            pulse = at + place * bit_time
            din.set(pulse, 1 - level)
            din.set(pulse + edge + width, level)
            if (run, index) in releasing:
                holds.append((pulse, pulse + edge + width))
    holds.sort()

    gate = Signal(0, [(110e-6, 1)])
    for low, high in holds:
        gate.set(low, 0)
        gate.set(high, 1)
    stop = start + (pulses_module.RUNS * pulses_module.RUN_BITS + 1) * bit_time
    clk, q = Signal(0), Signal(0)
    releases = [110e-6] + [high for _, high in holds]
    for release in releases:
        end = next((low for low, _ in holds if low > release), stop)
        rise = release + bit_time / 2
        while rise < end:
            clk.set(rise, 1)
            clk.set(min(rise + bit_time / 2, end), 0)
            q.set(rise + 1e-9, int(ddin.at(rise) > VDD / 2))
            rise += bit_time
    times = {0.0, stop} | {k * 1e-6 for k in range(int(stop * 1e6))}
    return write_signals(path, times, clk=clk, ddin=ddin, din=din, q=q, gate=gate, tbit=Constant(bit_time))


def pulse_figures(path):
    args = post.argparse.Namespace(data=str(path), release_at=112e-6)
    return post.BENCHES["pulse"](args, VDD)


def test_pulse_clean_record(tmp_path):
    result = pulse_figures(pulse_record(tmp_path / "pulse.dat"))
    assert result["pulse_releases"] == 0
    assert result["bits_lost"] == 0
    assert result["edges_missed"] == 0
    assert result["pulses"] == pulses_module.RUNS * len(pulses_module.PLACES)
    assert result["bit_time_us"] == pytest.approx(7.0)
    assert result["first_edge_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_pulse_release_with_bits_kept(tmp_path):
    # early in the second bit: the ring restarts and still samples each later bit once
    result = pulse_figures(pulse_record(tmp_path / "pulse.dat", releasing=((1, 1),)))
    assert result["pulse_releases"] == 1
    assert result["bits_lost"] == 0


def test_pulse_release_loses_the_last_bit(tmp_path):
    # late in the last bit: the cleared ring's next edge would come after the run's end
    result = pulse_figures(pulse_record(tmp_path / "pulse.dat", releasing=((2, 4),)))
    assert result["pulse_releases"] == 1
    assert result["bits_lost"] == 1


def test_pulse_releases_add_up_over_the_runs(tmp_path):
    # every pulse after the hold: the middle one takes a second sample of its bit
    # and the late one in the last bit leaves that bit without one
    later = {(run, index) for run in range(pulses_module.RUNS) for index in range(1, len(pulses_module.PLACES))}
    result = pulse_figures(pulse_record(tmp_path / "pulse.dat", releasing=later))
    assert result["pulse_releases"] == len(later)
    assert result["bits_lost"] == 2 * pulses_module.RUNS


def test_pulse_counts_a_missed_edge(tmp_path):
    result = pulse_figures(pulse_record(tmp_path / "pulse.dat", missed=(2,)))
    assert result["edges_missed"] == 1
    assert result["pulse_releases"] == 0


def test_pulse_rejects_a_record_without_pulses(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        pulse_figures(pulse_record(tmp_path / "pulse.dat", pulses=False))


def test_pulse_rejects_a_record_without_bit_time(tmp_path):
    path = pulse_record(tmp_path / "pulse.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(post.waves.WaveError):
        pulse_figures(path)
