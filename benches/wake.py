#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wake.py  trim at 27 C, then an RF burst on the macro
# ------------------------------------------------------------------------------
import argparse
import sys
from collections import namedtuple

import macro
import measure

TON = 100e-9
THRESHOLD = 1.20

# The start-up clamp holds VOUT from about 0.8 us after READY until its release
# has gone far enough, so its level is read over the microsecond after that.
HOLD_AFTER_READY = (0.8e-6, 1.8e-6)

SIGNALS = ["VOUT", "WAKE", "xdut.ready", "xdut.vref", "xdut.vb"]
NAMES = ["vout", "wake", "ready", "vref", "vb"]


# ---- burst ---------------------------------------------------------------------

def burst_deck(run, code, dbm, stop, preset):
    start = f".ic v(VOUT)={preset:g}" if preset else ""
    return f"""* whole macro, RF burst at {dbm} dBm, trim code {code}
{run.includes(macro.ROOT / "benches/rfsource.spice", run.kit_inverter())}
.param dbm={dbm} ton={TON} toff=1
{macro.macro_environment()}
{macro.straps(code)}
{start}
{macro.recorded(f"tran 0.1n {stop} 0 0.05n uic", SIGNALS, "burst")}"""


# ---- bursts with gaps -------------------------------------------------------------

# Each gap runs as a deck of its own with a 2 ns step ceiling, since the 0.05 ns that
# the RF needs would cost as much as the bursts. Each piece starts from the node
# voltages that ngspice wrote at the end of the one before (wrnodev). A burst's
# piece ends RINGDOWN after its envelope falls, when the match has rung out, and
# the next burst's piece starts QUIET before its envelope rises.
RINGDOWN = 0.2e-6
QUIET = 50e-9
GAP_STEP = 2e-9
RF_STEP = 0.05e-9
PRINT_STEP = 0.1e-9
# A piece's transient runs this far past its length, so that `stop when` ends it.
STOP_MARGIN = 20e-9

# Nodes of the RF generator that its ideal sources drive. KLU refuses an initial
# condition on a node with no conductance of its own, so these are left out.
DRIVEN = ("xsrc.env", "xsrc.amp", "xsrc.gen")


def piece_deck(run, code, title, source, start, analysis, stop, record):
    state = carried_state(run.folder / start) if start else ""
    saved = " ".join(f"v({name})" for name in SIGNALS)
    lines = [analysis, f"wrdata {record}.txt {saved}"]
    if stop:
        lines = [f"stop when time > {stop:g}", *lines, f"wrnodev {record}.ic"]
    return f"""* whole macro, {title}, trim code {code}
{run.includes(macro.ROOT / "benches/rfsource.spice", run.kit_inverter())}
{macro.macro_environment(source=source)}
{macro.straps(code)}
{state}
.save {saved}
{macro.control(*lines)}"""


def carried_state(path):
    """The initial conditions that a piece wrote, less the driven nodes, as deck lines.

    A missing file, or one without VOUT, fails."""
    if not path.is_file():
        raise macro.BenchError(f"{path.name} is missing: ngspice wrote no state")
    lines = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
    kept = [line for line in lines if not any(f"v({node})" in line for node in DRIVEN)]
    if not any(line.startswith(".ic v(vout) ") for line in kept):
        raise macro.BenchError(f"{path.name} holds no state for VOUT")
    return "\n".join(kept)


Piece = namedtuple("Piece", "title source step length rise")


def train_pieces(dbm, bursts, stop):
    """The pieces of a burst train, each with its RF source, step ceiling, length
    and envelope rise (None in a gap), in order.

    BURSTS holds each burst's envelope rise and fall from zero state; the last
    burst's fall is None and its RF stays on to STOP. A burst that falls before
    it rises, a fall where there must or must not be one, and a gap too short
    for the ring-down and the quiet time fail."""
    pieces, begin = [], 0.0
    for number, (on, off) in enumerate(bursts, 1):
        last = number == len(bursts)
        if (off is None) != last or off is not None and off <= on:
            raise macro.BenchError(f"burst {number} of {len(bursts)} has {'no ' if off is None else ''}fall"
                                   f" at {off}")
        if number > 1:
            if on - QUIET <= begin:
                raise macro.BenchError(f"the gap before burst {number} leaves no room for the ring-down"
                                       " and the quiet time")
            pieces.append(Piece(f"RF off before burst {number}", f"rfsource dbm={dbm} ton=1 toff=2",
                                GAP_STEP, on - QUIET - begin, None))
            begin = on - QUIET
        end = stop if last else off + RINGDOWN
        fall = 1 if last else off - begin
        pieces.append(Piece(f"burst {number} at {dbm} dBm", f"rfsource dbm={dbm} ton={on - begin:g} toff={fall:g}",
                            RF_STEP, end - begin, on - begin))
        begin = end
    return pieces


def train(run, code, dbm, bursts, stop, name):
    """The joined record of a burst train run as pieces NAME_1, NAME_2 and so
    on, and each burst's envelope rise in it (see train_pieces)."""
    pieces = train_pieces(dbm, bursts, stop)
    records, rises, offset = [], [], 0.0
    for number, piece in enumerate(pieces, 1):
        record = f"{name}_{number}"
        start = f"{name}_{number - 1}.ic" if number > 1 else None
        last = number == len(pieces)
        analysis = (f"tran {max(piece.step, PRINT_STEP):g} {piece.length + (0 if last else STOP_MARGIN):g} 0"
                    f" {piece.step:g} uic")
        deck = piece_deck(run, code, piece.title, piece.source, start, analysis, None if last else piece.length, record)
        run.simulate(record, deck, minutes=15)
        records.append(measure.read_wrdata(run.folder / f"{record}.txt", NAMES))
        if piece.rise is not None:
            rises.append(offset + piece.rise)
        offset += records[-1]["time"][-1]
    return join(records), rises


def after_gap(run, code, dbm, first, gap, after):
    """The joined record of a first burst, a gap with the RF off and a second burst, and the second burst's start."""
    waves, rises = train(run, code, dbm, [(TON, TON + first), (TON + first + gap, None)],
                         TON + first + gap + after, "rewake")
    return waves, rises[-1]


def join(records):
    """One record from pieces that each start where the one before ended.

    A later piece's times are shifted by the end of the record so far, and a
    point at its own time zero, the state it started from, is dropped."""
    joined = {name: values.copy() for name, values in records[0].items()}
    for record in records[1:]:
        keep = record["time"] > 0
        if keep.sum() < 2:
            raise measure.MeasureError("a piece of the record holds fewer than two points")
        offset = joined["time"][-1]
        for name in joined:
            tail = record[name][keep] + (offset if name == "time" else 0.0)
            joined[name] = measure.np.concatenate([joined[name], tail])
    return joined


def return_figures(time, vout, t_on):
    """VOUT's peak before the RF returns at t_on, and VOUT at that moment."""
    if not time[0] < t_on < time[-1]:
        raise measure.MeasureError(f"the RF returns at {t_on:g} s, outside the record")
    return {"first_vout_peak_v": float(vout[time < t_on].max()),
            "vout_at_return_v": float(measure.np.interp(t_on, time, vout))}


def seconds(text):
    """A time such as '6u' or '500n' in seconds."""
    scale = {"u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dbm", type=float, default=-10)
    parser.add_argument("--stop", default="6u", help="record length; after a first burst, from the second burst's start")
    parser.add_argument("--flag", help="also print wake_ok under this name")
    parser.add_argument("--preset", type=float, default=0.0,
                        help="start with VOUT at this level (V) and every other node discharged")
    parser.add_argument("--first", help="a first burst of this length (e.g. 0.5u) before the measured one")
    parser.add_argument("--gap", default="5u", help="RF off between the first burst and the measured one")
    args = parser.parse_args()
    stop = seconds(args.stop)
    first = seconds(args.first) if args.first else None
    gap = seconds(args.gap) if args.first else None

    run = macro.Run()
    code, range_error, _ = macro.trim(run)
    if first:
        waves, t_on = after_gap(run, code, args.dbm, first, gap, stop)
    else:
        run.simulate("burst", burst_deck(run, code, args.dbm, stop, args.preset), minutes=25)
        waves, t_on = measure.read_wrdata(run.folder / "burst.txt", NAMES), TON
    figures = measure.wake_figures(waves["time"], waves["vout"], waves["wake"], t_on, settle_window=0.5e-6)
    if first:
        figures.update(return_figures(waves["time"], waves["vout"], t_on))
    if figures["wake_ok"]:
        figures.update(measure.wake_budget(waves["time"], waves["vout"], waves["ready"], waves["wake"], t_on,
                                           level=THRESHOLD))
        ready = t_on + figures["t_ready_us"] * 1e-6
        end = waves["time"][-1]
        figures["vref_v"] = measure.settled(waves["time"], waves["vref"], end - 0.5e-6, end)
        burst = waves["time"] >= t_on
        figures["vref_peak_pct"] = measure.vref_peak(waves["time"][burst], waves["vref"][burst], figures["vref_v"])
        figures["vref_ready_err_pct"] = measure.vref_errors(waves["time"], waves["vref"], figures["vref_v"], [ready])
        figures["vb_v"] = measure.settled(waves["time"], waves["vb"], end - 0.5e-6, end)
        if not first:
            figures["startup_hold_v"] = measure.settled(waves["time"], waves["vout"], ready + HOLD_AFTER_READY[0],
                                                        ready + HOLD_AFTER_READY[1])

    print(f"preset_vout_v = {args.preset:g}")
    print(f"code = {code}")
    print(f"range_error = {range_error}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if args.flag:
        print(f"{args.flag} = {figures['wake_ok']}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, measure.MeasureError) as error:
        sys.exit(f"wake: {error}")
