# ------------------------------------------------------------------------------
# test_wake.py  known-answer tests of the wake bench's second-burst figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import macro
import measure
import wake


def second_burst(t_wake, pulse=None):
    """A burst to 0.86 V that decays to 0.05 V, then RF back at 5.6 us and WAKE at t_wake."""
    time = np.linspace(0, 9e-6, 9001)
    first = np.interp(time, [0, 0.1e-6, 0.6e-6, 2.0e-6, 5.6e-6], [0, 0, 0.86, 0.05, 0.05])
    second = np.clip((time - 5.6e-6) / 1e-6, 0, 1) * 1.55
    vout = np.maximum(first, second)
    wake = np.where(time >= t_wake, vout, 0.0)
    if pulse:
        wake = np.where((time > pulse[0]) & (time < pulse[1]), vout, wake)
    return time, vout, wake


def test_times_in_seconds():
    assert wake.seconds("5u") == pytest.approx(5e-6)
    assert wake.seconds("500n") == pytest.approx(0.5e-6)
    assert wake.seconds("2e-6") == pytest.approx(2e-6)


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        wake.seconds("5us")


def test_second_burst_wake_time_from_its_own_start():
    time, vout, high = second_burst(7.85e-6)
    figures = measure.wake_figures(time, vout, high, t_on=5.6e-6, settle_window=0.5e-6)
    assert figures["t_wake_us"] == pytest.approx(2.25, abs=0.002)
    assert figures["early_wake_pulses"] == 0
    assert figures["wake_ok"] == 1


def test_pulse_in_the_first_burst_is_early():
    time, vout, high = second_burst(7.0e-6, pulse=(0.5e-6, 0.55e-6))
    figures = measure.wake_figures(time, vout, high, t_on=5.6e-6, settle_window=0.5e-6)
    assert figures["early_wake_pulses"] == 1
    assert figures["wake_ok"] == 0
    assert figures["t_wake_us"] == pytest.approx(1.4, abs=0.002)


def test_first_peak_and_level_at_return():
    time, vout, _ = second_burst(8e-6)
    figures = wake.return_figures(time, vout, 5.6e-6)
    assert figures["first_vout_peak_v"] == pytest.approx(0.86, abs=0.002)
    assert figures["vout_at_return_v"] == pytest.approx(0.05, abs=0.002)
    late = wake.return_figures(time, vout, 6.6e-6)
    assert late["first_vout_peak_v"] == pytest.approx(1.55, abs=0.01)


def test_return_outside_the_record_fails():
    time, vout, _ = second_burst(8e-6)
    with pytest.raises(measure.MeasureError):
        wake.return_figures(time, vout, 9.5e-6)


# ---- pieces of a record --------------------------------------------------------

def piece(start, stop, level, first_time=0.0):
    time = np.linspace(first_time, stop - start, 5)
    return {"time": time, "vout": np.full_like(time, level)}


def test_pieces_join_end_to_end():
    joined = wake.join([piece(0, 1e-6, 0.8), piece(0, 4e-6, 0.1), piece(0, 2e-6, 1.5)])
    assert joined["time"][-1] == pytest.approx(7e-6)
    assert np.all(np.diff(joined["time"]) > 0)
    assert len(joined["time"]) == 5 + 4 + 4
    assert np.interp(3e-6, joined["time"], joined["vout"]) == pytest.approx(0.1)
    assert np.interp(6.5e-6, joined["time"], joined["vout"]) == pytest.approx(1.5)


def test_piece_without_a_point_at_zero_keeps_its_first_point():
    joined = wake.join([piece(0, 1e-6, 0.8), piece(0, 1e-6, 0.2, first_time=2e-11)])
    assert len(joined["time"]) == 10
    assert joined["time"][5] == pytest.approx(1e-6 + 2e-11)


def test_piece_of_one_point_fails():
    short = {"time": np.array([0.0, 1e-9]), "vout": np.array([0.1, 0.1])}
    with pytest.raises(measure.MeasureError):
        wake.join([piece(0, 1e-6, 0.8), short])


STATE = """* Intermediate Transient Solution
* Recorded at simulation time: 8e-07
.ic v(rf) = -9.9e-06
.ic v(vout) = 0.876896
.ic v(xsrc.env) = 0
.ic v(xsrc.amp) = 0.2
.ic v(xsrc.gen) = 0
.ic v(xsrc.xmatch.n1) = -6.3e-06
.ic v(xdut.xiref.nb) = 0.44
"""


def test_state_keeps_every_node_but_the_driven_ones(tmp_path):
    path = tmp_path / "first.ic"
    path.write_text(STATE)
    lines = wake.carried_state(path).splitlines()
    assert ".ic v(vout) = 0.876896" in lines
    assert ".ic v(xsrc.xmatch.n1) = -6.3e-06" in lines
    assert len(lines) == 4
    assert not any("xsrc.env" in line or "xsrc.amp" in line or "xsrc.gen" in line for line in lines)


def test_missing_or_empty_state_fails(tmp_path):
    with pytest.raises(macro.BenchError):
        wake.carried_state(tmp_path / "gap.ic")
    path = tmp_path / "gap.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(rf) = 0\n")
    with pytest.raises(macro.BenchError, match="VOUT"):
        wake.carried_state(path)


# ---- pieces of a burst train ---------------------------------------------------

def test_three_bursts_cut_into_bursts_and_gaps():
    pieces = wake.train_pieces(-10, [(0.1e-6, 2.6e-6), (3.2e-6, 5.0e-6), (7.0e-6, None)], 8.8e-6)
    assert [piece.step for piece in pieces] == [wake.RF_STEP, wake.GAP_STEP] * 2 + [wake.RF_STEP]
    lengths = [piece.length for piece in pieces]
    assert lengths == pytest.approx([2.8e-6, 0.35e-6, 2.05e-6, 1.75e-6, 1.85e-6])
    assert sum(lengths) == pytest.approx(8.8e-6)
    assert [piece.rise for piece in pieces] == pytest.approx([0.1e-6, None, 50e-9, None, 50e-9])
    assert pieces[2].source == "rfsource dbm=-10 ton=5e-08 toff=1.85e-06"
    assert pieces[4].source.endswith("toff=1")
    assert "ton=1 toff=2" in pieces[1].source


def test_burst_gap_burst_as_the_rewake_case():
    pieces = wake.train_pieces(-10, [(0.1e-6, 0.6e-6), (5.6e-6, None)], 11.6e-6)
    assert [piece.length for piece in pieces] == pytest.approx([0.8e-6, 4.75e-6, 6.05e-6])
    assert pieces[0].source == "rfsource dbm=-10 ton=1e-07 toff=6e-07"


@pytest.mark.parametrize("bursts", [
    [(0.1e-6, 0.6e-6), (0.8e-6, None)],          # gap shorter than ring-down and quiet time
    [(0.1e-6, 0.05e-6), (5e-6, None)],           # falls before it rises
    [(0.1e-6, None), (5e-6, None)],              # a burst with no fall before another
    [(0.1e-6, 0.6e-6), (5e-6, 6e-6)],            # the last burst with a fall
])
def test_impossible_train_fails(bursts):
    with pytest.raises(macro.BenchError):
        wake.train_pieces(-10, bursts, 8e-6)


class PieceRun:
    """Stands in for a corner's run: each deck 'simulates' VOUT = 1 V/us from the
    piece's start and ends one 1 ns point past its stop time, as `stop when` does."""

    def __init__(self, folder):
        self.folder = folder
        self.decks = []

    def includes(self, *extra):
        return ""

    def kit_inverter(self):
        return "inv_1.spice"

    def simulate(self, name, deck, minutes=12):
        self.decks.append(deck)
        start = 0.0
        for line in deck.splitlines():
            if line.startswith(".ic v(vout) = "):
                start = float(line.split("= ")[1]) * 1e-6
        stops = [float(line.split("> ")[1]) for line in deck.splitlines() if line.startswith("stop when time > ")]
        length = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
        end = stops[0] + 1e-9 if stops else length
        time = np.linspace(0, end, 101)
        vout = (start + time) * 1e6
        columns = [np.column_stack([time, vout if n == 0 else np.zeros_like(time)]) for n in range(len(wake.NAMES))]
        np.savetxt(self.folder / f"{name}.txt", np.hstack(columns))
        if stops:
            (self.folder / f"{name}.ic").write_text(f".ic v(vout) = {vout[-1]:.9g}\n.ic v(xsrc.env) = 0\n")


def test_train_places_each_rise_in_the_joined_record(tmp_path):
    run = PieceRun(tmp_path)
    waves, rises = wake.train(run, 8, -10, [(0.1e-6, 2.6e-6), (3.2e-6, 5.0e-6), (7.0e-6, None)], 8.8e-6, "b")
    assert len(run.decks) == 5
    # each stopped piece overshoots by 1 ns, so the second rise lands 2 ns late (first burst and
    # gap) and the third 4 ns
    assert rises == pytest.approx([0.1e-6, 3.202e-6, 7.004e-6], abs=1e-12)
    assert waves["time"][-1] == pytest.approx(8.804e-6, abs=1e-12)
    # VOUT, one volt per microsecond of the whole train, runs on across every join
    assert np.interp(rises[2], waves["time"], waves["vout"]) == pytest.approx(7.004, abs=1e-6)
    assert np.all(np.diff(waves["time"]) > 0)
    assert ".ic v(xsrc.env)" not in run.decks[1]
    assert "stop when" not in run.decks[-1]


def test_train_without_the_state_of_a_piece_fails(tmp_path):
    class Silent(PieceRun):
        def simulate(self, name, deck, minutes=12):
            super().simulate(name, deck, minutes)
            (self.folder / f"{name}.ic").unlink(missing_ok=True)

    with pytest.raises(macro.BenchError, match="no state"):
        wake.train(Silent(tmp_path), 8, -10, [(0.1e-6, 0.6e-6), (5.6e-6, None)], 8e-6, "b")
