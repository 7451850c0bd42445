#!/usr/bin/env python3
"""Writes benches/channel.inc, the reader and tank model shared by every whole-circuit bench."""

import cmath
import math
from pathlib import Path

CARRIER_HZ = 40e6
COIL_H = 200e-9
COIL_Q = 73
COUPLING = 0.02
SOURCE_OHM = 25
HARVESTER_OHM = 215


def tuning_capacitance():
    return 1 / ((2 * math.pi * CARRIER_HZ) ** 2 * COIL_H)


def tank_per_drive():
    """Steady carrier amplitude across the secondary tank for one volt of drive amplitude."""
    omega = 2 * math.pi * CARRIER_HZ
    coil_ohm = omega * COIL_H / COIL_Q
    capacitance = tuning_capacitance()
    tank = 1 / (1j * omega * capacitance + 1 / HARVESTER_OHM)
    secondary = coil_ohm + 1j * omega * COIL_H + tank
    primary = SOURCE_OHM + coil_ohm + 1j * omega * COIL_H + 1 / (1j * omega * capacitance)
    mutual = 1j * omega * COUPLING * COIL_H
    # two meshes coupled by the mutual inductance
    current = 1 / (primary - mutual ** 2 / secondary)
    return abs(-mutual * current / secondary * tank)


def main():
    omega = 2 * math.pi * CARRIER_HZ
    text = f"""* written by benches/channel.py: reader, coupled coils and tank, and the supply with its ripple
.param tuning_c={tuning_capacitance():.6g}
.param drive_per_volt={1 / tank_per_drive():.6g}

* supply through a real source impedance, from supply_initial at t=0 to vdd at supply_ramp. the
* frame benches start at 0 V, so the run starts from the trivial operating point
vsupply sup0 0 pwl(0 {{supply_initial}} {{supply_ramp}} {{vdd}})
vsquare square 0 pulse(-0.5 0.5 {{ripple_start-0.5n}} 1n 1n 24n 50n)
bripple sup1 sup0 v={{ripple_mvpp*1e-3}}*v(square)*(time>{{ripple_start}})*(time<{{ripple_start+20u}})
rsupply sup1 sup2 10
lsupply sup2 vdd 1n
* loss of the 1 nH feed above a few hundred MHz, and its pad capacitance; the 3 ohm changes
* nothing at the 20 MHz ripple, where the 1 nH is 0.13 ohm
rsupplyloss sup2 vdd 3
cpad sup2 0 300f

* reader: series-tuned primary from a 25 ohm source
bdrive drive 0 v={{drive_per_volt*carrier_mv*1e-3}}*v(env)*sin({omega:.8g}*time)
rsource drive pri1 {SOURCE_OHM}
cprimary pri1 pri2 {{tuning_c}}
lprimary pri2 pri3 {COIL_H:g}
rprimary pri3 0 {omega * COIL_H / COIL_Q:.4g}
kcoupling lprimary lsecondary {COUPLING}

* secondary coil, tank and harvester across RF and VDD
lsecondary rf sec1 {COIL_H:g}
rsecondary sec1 vdd {omega * COIL_H / COIL_Q:.4g}
ctank rf vdd {{tuning_c}}
rharvester rf vdd {HARVESTER_OHM}
"""
    Path(__file__).with_name("channel.inc").write_text(text)


if __name__ == "__main__":
    main()
