# ==============================================================================
# test_post.py   bench figures from synthetic records with known answers
# ==============================================================================

import bisect

import pytest

from barsync import post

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


def record(tmp_path, period=10.1e-6, flip=None, code=30, power_na=(800.0, 100.0)):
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
        q.set(rise + 1e-9, value)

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
