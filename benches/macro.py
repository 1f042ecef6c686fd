# ------------------------------------------------------------------------------
# macro.py  decks and ngspice runs of the command benches
# ------------------------------------------------------------------------------
"""Shared pieces of the command benches: the run folder, the decks' common lines and ngspice."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TESTER = ROOT / "build/trim_sar.vvp"

# ngspice lines that void a run, after the kit's own warnings are left aside
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                      r"unable to open|no such command|could not find a valid modelname|singular matrix", re.I | re.M)


class BenchError(Exception):
    """The bench could not run or could not measure; the command must fail."""


# ---- run folder ----------------------------------------------------------------

class Run:
    """One corner's run, as signoff describes it in SIGNOFF_* variables."""

    def __init__(self):
        needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
        if missing := [name for name in needed if not os.environ.get(name)]:
            raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")

    def kit_inverter(self):
        """The kit's inv_1 alone, copied into the run folder, since the whole library parses slowly."""
        text = KIT_CELLS.read_text()
        found = re.search(r"(?ms)^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", text)
        if not found:
            raise BenchError(f"sky130_fd_sc_hd__inv_1 is not in {KIT_CELLS}")
        path = self.folder / "inv_1.spice"
        path.write_text(found[0] + "\n")
        return path

    def link_tester(self):
        """Put the compiled trim logic in the run folder, because ngspice lowers the case of sim_args."""
        if not TESTER.is_file():
            raise BenchError(f"{TESTER} is missing: run 'make build/trim_sar.vvp' first")
        place = self.folder / "trim_sar.vvp"
        place.unlink(missing_ok=True)
        place.symlink_to(TESTER)

    def includes(self, *extra):
        files = [self.header, self.netlist, ROOT / "cells/intwake.spice", *extra]
        return "\n".join(f'.include "{path}"' for path in files)

    def simulate(self, name, deck, minutes=12):
        """Run one deck in the run folder and return its log; any ngspice failure raises."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        if done.returncode != 0 or (bad := FAILURES.search(text)):
            reason = bad[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
            raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
        return text


# ---- bench environment ---------------------------------------------------------

def macro_environment(load="2u", source="rfsource dbm={dbm} ton={ton} toff={toff}", pins="RF 0"):
    """The whole macro with its RF source, the 2 uA load with compliance and WAKE's gate load."""
    return f"""
XDUT   RF VOUT WAKE TRIM3 TRIM2 TRIM1 TRIM0 TRST 0 intwake
XSRC   {pins} {source}
BLOAD  VOUT 0 I = {{{load}*tanh(v(VOUT)/0.05)}}
XWINV  WAKE 0 0 VOUT VOUT WAKEB sky130_fd_sc_hd__inv_1
CWAKE  WAKE 0 20f
CWAKEB WAKEB 0 2f
"""


def straps(code):
    """Fuse straps of a trim code: each TRIM pin tied to VOUT or to VSS."""
    lines = []
    for bit in range(4):
        level = "VOUT" if code >> bit & 1 else "0"
        lines.append(f"RSTRAP{bit} TRIM{bit} {level} 1")
    return "\n".join(lines + ["RSTRAPT TRST 0 1"])


# ---- trim ----------------------------------------------------------------------

TRIM_LEVEL = 1.20
SENSE_GAIN = 20
TRIM_START = 5e-6
TRIM_STOP = 52e-6
TRIM_READ = 51e-6

# Threshold ramps after the trim: start-up to 1.00 V, then 10 mV/us up and down
# across the trimmed window at the found code; the code then moves to 8 under a
# TRST pulse, and VOUT ramps up once more across the untrimmed threshold that the
# found code implies. The last ramp's ends are parameters, so the trim and the ramps
# run on one netlist.
RAMP = [(0, 0), (2e-6, 1.0), (6e-6, 1.0), (7e-6, 1.08), (25e-6, 1.26), (26e-6, 1.26), (50e-6, 1.02),
        (53e-6, 1.02), (54e-6, "untrimmed_low"), (70e-6, "untrimmed_high")]
RAMP_SETTLED = 5.5e-6
RAMP_UP_END = 26e-6
RAMP_SWITCH = 50e-6
RAMP_UNTRIMMED = 53e-6
UNTRIMMED_CODE = 8
LSB = 0.016
UNTRIMMED_REACH = 0.08


def untrimmed_window(code):
    """(low, high) end of the last ramp: the threshold at code 8 that the found code implies, +-80 mV."""
    centre = 1.20 - LSB * (code - UNTRIMMED_CODE)
    return centre - UNTRIMMED_REACH, centre + UNTRIMMED_REACH


def ramp_points(code):
    """RAMP with the last ramp's ends set for the found code, as (time, volts) pairs."""
    low, high = untrimmed_window(code)
    ends = {"untrimmed_low": low, "untrimmed_high": high}
    return [(time, ends.get(volts, volts)) for time, volts in RAMP]


def pwl_value(volts):
    return f"{{{volts}}}" if isinstance(volts, str) else f"{volts:g}"


def trim_circuit(run, ramps=(RAMP,), strapped=0, code=0, switch=1.0, untrimmed=(1.12, 1.28), ramp=0):
    """The macro with VOUT forced through 1 kohm and the trim logic as tester.

    With strapped = 0 the pins go to the tester and VOUT is held at 1.20 V,
    sensed at the pin.
    With strapped = 1 the pins take the fuse straps of code, VOUT follows the
    ramp numbered by the parameter ramp, and at the time switch the code moves
    to UNTRIMMED_CODE under a 2 us TRST pulse. The trim and the ramps run as two
    ngspice sessions on this same netlist, which draw the same mismatch sample;
    one session with reset is avoided, because d_cosim can hang when it reloads.
    untrimmed gives the ends of RAMP's last ramp.
    """
    sources = "\n".join(f"VRAMP{k} RAMP{k} 0 PWL({' '.join(f'{time:g} {pwl_value(volts)}' for time, volts in ramp)})"
                        for k, ramp in enumerate(ramps))
    chosen = "v(RAMP0)"
    for k in range(1, len(ramps)):
        chosen = f"(ramp > {k - 0.5} ? v(RAMP{k}) : {chosen})"
    bits = " ".join(f"b{bit}={code >> bit & 1} u{bit}={UNTRIMMED_CODE >> bit & 1}" for bit in range(4))
    pins = "\n".join(f"BPIN{bit}   PIN{bit} 0 V = strapped > 0.5 ? (time < tswitch ? b{bit} : u{bit})*v(VOUT) : v(TEST{bit})"
                     for bit in (3, 2, 1, 0))
    return f"""{run.includes(ROOT / "benches/rfsource.spice", ROOT / "benches/sar_tester.spice", run.kit_inverter())}
.param dbm=-60 ton=1 toff=2 ramp={ramp} strapped={strapped} tswitch={switch:g} {bits}
.param untrimmed_low={untrimmed[0]:.4f} untrimmed_high={untrimmed[1]:.4f}
XDUT    RF VOUT WAKE TRIM3 TRIM2 TRIM1 TRIM0 TRST 0 intwake
XSRC    RF 0 rfsource dbm={{dbm}} ton={{ton}} toff={{toff}}
XWINV   WAKE 0 0 VOUT VOUT WAKEB sky130_fd_sc_hd__inv_1
CWAKE   WAKE 0 20f
CWAKEB  WAKEB 0 2f

* tester
* The search starts at 5 us, once READY is up from the forced start.
XTESTER WAKE TEST3 TEST2 TEST1 TEST0 TESTR DONE RANGE FORCE 0 sartester tstart={TRIM_START * 1e6:g}u
{sources}
* Force and sense: during the trim the tester senses VOUT at the pin and corrects
* its force for the drop in its 1 kohm, within a compliance of 0.5 V.
BFORCE  FORCE 0 V = strapped > 0.5 ? {chosen} : {TRIM_LEVEL} + min(max({SENSE_GAIN}*({TRIM_LEVEL} - v(VOUT)), -0.5), 0.5)
RFORCE  FORCE VOUT 1k
{pins}
BPINR   PINR 0 V = strapped > 0.5 ? (time > tswitch ? (time < tswitch + 2e-6 ? v(VOUT) : 0) : 0) : v(TESTR)
RPIN3   PIN3 TRIM3 1k
RPIN2   PIN2 TRIM2 1k
RPIN1   PIN1 TRIM1 1k
RPIN0   PIN0 TRIM0 1k
RPINR   PINR TRST 1k
"""


def control(*lines):
    """A deck's control block and its end; every run keeps one ngspice thread."""
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end"]) + "\n"


def recorded(analysis, signals, record, temp=None, stop=None):
    """Save SIGNALS, run ANALYSIS (at TEMP if given, ending early once node STOP is high) and write them to RECORD.txt."""
    names = " ".join(f"v({signal})" for signal in signals)
    option = [f"option temp={temp:g}"] if temp is not None else []
    saved = names
    if stop:
        option.append(f"stop when v({stop}) > 0.5")
        saved += f" v({stop})"
    return f".save {saved}\n" + control(*option, analysis, f"wrdata {record}.txt {names}")


def trim_deck(run, ramps=(RAMP,)):
    """The 27 C trim as a deck of its own."""
    lines = ["option temp=27", f"tran 20n {TRIM_STOP} uic"]
    for pin in ("trim3", "trim2", "trim1", "trim0", "done", "range"):
        lines.append(f"meas tran {pin} find v({pin}) at={TRIM_READ}")
    lines.append(f"meas tran vout_trim avg v(vout) from={TRIM_START:g} to={TRIM_READ:g}")
    return f"* trim at 27 C, VOUT forced to 1.20 V\n{trim_circuit(run, ramps)}\n{control(*lines)}"


def trim(run, ramps=(RAMP,)):
    """(code, range flag, VOUT at the pin averaged over the search) of the 27 C trim.

    A trim that never finished fails."""
    import measure

    run.link_tester()
    text = run.simulate("trim", trim_deck(run, ramps), minutes=10)
    pins = measure.read_printed(text, ["trim3", "trim2", "trim1", "trim0", "done", "range", "vout_trim"])
    if pins["done"] < 0.6:
        raise BenchError("the trim logic never raised done")
    code = measure.code_from_pins([pins[f"trim{bit}"] for bit in (3, 2, 1, 0)], 1.2)
    return code, int(pins["range"] > 0.6), pins["vout_trim"]
