# ------------------------------------------------------------------------------
# tune_match.py  one-off tuning of the board L-match
# ------------------------------------------------------------------------------
"""Tune the series coil and shunt capacitor of benches/rfsource.spice.

The rectifier core (rect, replica, follower, iref, cstore) runs at tt with VOUT held
at 1.20 V through the tester's 1 kohm and -15 dBm available. Nelder-Mead searches the
coil and the shunt capacitor for the largest rectifier DC current. The values found
are typed into rfsource.spice by hand; run this script only when the core changes.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
FREQUENCY = 433e6
COIL_Q = 30
PERIOD = 1 / FREQUENCY

# ---- kit models at tt ----------------------------------------------------------

HEADER = f"""\
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/continuous/models_bjt.spice
.include {KIT}/continuous/models_diodes.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/corners/tt.spice
.include {KIT}/corners/tt/specialized_cells.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
.include {KIT}/rescap/res_typical__cap_typical__lin.spice
.option reltol=1e-3 method=gear
.temp 27
"""

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"


def source_with_match(coil, shunt):
    """rfsource.spice with the coil, its loss resistor and the shunt capacitor replaced."""
    text = (ROOT / "benches/rfsource.spice").read_text()
    loss = 2 * math.pi * FREQUENCY * coil / COIL_Q
    text = re.sub(r"^(LSER\s+\S+\s+\S+\s+)\S+", rf"\g<1>{coil:.4g}", text, flags=re.M)
    text = re.sub(r"^(RSER\s+\S+\s+\S+\s+)\S+", rf"\g<1>{loss:.4g}", text, flags=re.M)
    text = re.sub(r"^(CSH\s+\S+\s+\S+\s+)\S+", rf"\g<1>{shunt:.4g}", text, flags=re.M)
    return text


def deck(coil, shunt, dbm, stop):
    cells = "\n".join(f".include {ROOT}/cells/{name}.spice"
                      for name in ("rect", "replica", "follower", "iref", "cstore"))
    window = 80 * PERIOD
    return f"""* match tuning run, L {coil:.4g} C {shunt:.4g}
{HEADER}
{cells}
{source_with_match(coil, shunt)}
XSRC   RF    0  rfsource dbm={dbm} ton=20n
CWRF   RF    0  20f
XRECT  RF    VB    VREC  0  rect
VMEAS  VREC  VOUT  0
XREP   VREP  0  replica
XFOL   VOUT  VREP  VB  0  follower
XIREF  VOUT  VREF  VREP  ICMP  ILIM  0  iref
XSTORE VOUT  0  cstore
VFORCE FORCE 0  1.2
RFORCE FORCE VOUT 1k
RICMP  ICMP  0  1meg
RILIM  ILIM  0  1meg
.control
tran 10p {stop} 0 20p
meas tran irect avg i(vmeas) from={stop - window} to={stop}
meas tran ilast avg i(vmeas) from={stop - 2 * window} to={stop - window}
.endc
.end
"""


def rectifier_current(coil, shunt, dbm=-15, stop=0.6e-6):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "tune.sp").write_text(deck(coil, shunt, dbm, stop))
        run = subprocess.run(["ngspice", "-b", "tune.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    found = dict(re.findall(r"^(irect|ilast)\s*=\s*(\S+)", log, re.M))
    if "irect" not in found or "Timestep too small" in log:
        raise RuntimeError(f"ngspice failed at L {coil:.4g} C {shunt:.4g}:\n{log[-2000:]}")
    return float(found["irect"]), float(found["ilast"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--coil", type=float, default=330e-9, help="starting series coil (H)")
    parser.add_argument("--shunt", type=float, default=285e-15, help="starting shunt capacitor (F)")
    parser.add_argument("--evaluations", type=int, default=30)
    args = parser.parse_args()

    def cost(point):
        coil, shunt = np.exp(point)
        current, previous = rectifier_current(coil, shunt)
        print(f"L {coil * 1e9:7.2f} nH  C {shunt * 1e15:7.2f} fF  I {current * 1e6:6.3f} uA"
              f"  (previous window {previous * 1e6:6.3f} uA)", flush=True)
        return -current

    start = np.log([args.coil, args.shunt])
    simplex = [start, start + [0.1, 0], start + [0, 0.1]]
    best = minimize(cost, start, method="Nelder-Mead",
                    options=dict(initial_simplex=simplex, xatol=0.005, fatol=1e-9, maxfev=args.evaluations))
    coil, shunt = np.exp(best.x)
    loss = 2 * math.pi * FREQUENCY * coil / COIL_Q
    print(f"best: LSER {coil * 1e9:.1f}n  RSER {loss:.2f}  CSH {shunt * 1e15:.0f}f  I {-best.fun * 1e6:.3f} uA")


if __name__ == "__main__":
    sys.exit(main())
