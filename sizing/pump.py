#!/usr/bin/env python3
"""Pump sizing: diode taper, drivers, decoupling and node parasitics."""

import math
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402

# Operating point that sets the sizes
STAGES = 13
VIN = 0.46
VOUT = 2.8
FREQUENCY = 1e6
CURRENT = 0.35e-6
PUMP_CAP = 16.05e-12
CP_LIMIT = 1.6e-12

# Native device constants from the kit's model card
COX = 3.9 * 8.854e-12 / 1.16e-8
CJ = 0.831e-3
PB = 0.66345
MJ = 0.28329
CGSO = 2.678e-10
K1 = 0.364
PHI_S = 0.7
DIFFUSION = 0.4
WIRE_TOP = 30e-15

# Fast corner check: the cell sags VIN to about 0.4 V while VOUT is near 2 V, and the low stages must
# not leak back more than a small share of their capacitor's charge in a half period
FAST_VIN = 0.4
FAST_VOUT = 2.0
FAST_SHARE = 0.05

# Diode choices
UNIT = 100.0
LENGTHS = (0.9, 2.0, 4.0)
VSB_GRID = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0)


def junction(width, bias):
    """Source or drain junction of a diode at its reverse bias, area only."""
    return CJ * DIFFUSION * width * 1e-12 * (1 + max(bias, 0.0) / PB) ** -MJ


def gate_bulk(width, length, vsb):
    """Depletion capacitance under the gate in weak inversion."""
    cox = COX * width * length * 1e-12
    ratio = K1 / (2 * math.sqrt(PHI_S + vsb))
    return cox * ratio / (1 + ratio)


def overlap(width):
    """Gate-source overlap to the next node, doubled since the neighbours swing in antiphase."""
    return 2 * CGSO * width * 1e-6


def node_voltage(k):
    return VIN + k * (VOUT - VIN) / STAGES


def tables(corner, length, vds):
    return {vsb: gmid.table("nfet_05v0_nvt", corner, length=length, vsb=vsb, vds=vds) for vsb in VSB_GRID}


def interpolate(grid, vsb, function):
    """Linear in source voltage between the two nearest tables."""
    vsb = min(max(vsb, VSB_GRID[0]), VSB_GRID[-1])
    upper = next(index for index, value in enumerate(VSB_GRID) if value >= vsb)
    if upper == 0:
        return function(grid[VSB_GRID[0]])
    low, high = VSB_GRID[upper - 1], VSB_GRID[upper]
    share = (vsb - low) / (high - low)
    return (1 - share) * function(grid[low]) + share * function(grid[high])


def forward_drop(table, current):
    """Diode voltage at a current, searched above the junction leakage floor."""
    floor = table.id[0] * 100
    usable = table.id > floor
    if current <= table.id[usable][0]:
        return float(table.vgs[usable][0])
    return float(np.interp(math.log(current), np.log(table.id[usable]), table.vgs[usable]))


def weak_gm_id(table):
    """Largest gm/ID well above the leakage floor, the weak-inversion value."""
    usable = table.id > max(table.id[0] * 1e4, 1e-10)
    return float(np.max(table.gm_id[usable]))


def stage_cost(k, width, length, diode, reverse):
    """Forward drop plus the coupling the device's parasitic costs, in volts."""
    source = node_voltage(k)
    anode = node_voltage(k - 1)
    period = 1 / FREQUENCY
    charge = CURRENT * period
    density = interpolate(reverse, anode, lambda t: float(np.interp(0.0, t.vgs, t.id_w)))
    lost = density * width * period / 2
    needed = (charge + lost) / (period / 4)
    scale = gmid.WIDTH["nfet_05v0_nvt"] / width
    drop = interpolate(diode, source, lambda t: forward_drop(t, needed * scale))
    parasitic = 0.0
    if k > 1:
        parasitic += junction(width, anode) + gate_bulk(width, length, anode) + overlap(width)
    if k < STAGES:
        parasitic += junction(width, source) + overlap(width)
    swing_loss = VIN * parasitic / (PUMP_CAP + parasitic)
    return drop + swing_loss, drop, lost


def fast_leak(k, width, fast):
    """Reverse charge in a half period at the fast corner against the capacitor's charge."""
    anode = FAST_VIN + (k - 1) * (FAST_VOUT - FAST_VIN) / STAGES
    density = interpolate(fast, anode, lambda t: float(np.interp(0.0, t.vgs, t.id_w)))
    return density * width / FREQUENCY / 2 / (PUMP_CAP * FAST_VIN)


def size_diodes(corner):
    diode = {length: tables(corner, length, "diode") for length in LENGTHS}
    reverse = {length: tables(corner, length, VIN) for length in LENGTHS}
    fast = {length: tables("fast", length, 0.5) for length in LENGTHS}
    chosen = []
    for k in range(1, STAGES + 1):
        best = None
        for length in LENGTHS:
            for count in range(1, 16):
                width = count * UNIT
                if fast_leak(k, width, fast[length]) > FAST_SHARE:
                    continue
                cost, drop, lost = stage_cost(k, width, length, diode[length], reverse[length])
                if best is None or cost < best[0] - 1e-4:
                    best = (cost, width, length, drop, lost)
        gm_id = interpolate(diode[best[2]], node_voltage(k), weak_gm_id)
        vth = interpolate(diode[best[2]], node_voltage(k), lambda t: t.vth)
        chosen.append((k, best[1], best[2], best[3], best[4], gm_id, vth, best[0], fast_leak(k, best[1], fast[best[2]])))
    return chosen


def node_parasitics(widths, lengths):
    nodes = []
    for k in range(1, STAGES):
        voltage = node_voltage(k)
        below, above = widths[k - 1], widths[k]
        total = (junction(below, voltage) + junction(above, voltage) + gate_bulk(above, lengths[k], voltage)
                 + overlap(below) + overlap(above) + WIRE_TOP)
        nodes.append((k, total))
    return nodes


def limit_widths(widths, lengths):
    """Trim the wider neighbour of any node over the parasitic limit, one unit at a time."""
    widths = list(widths)
    while True:
        over = [k for k, total in node_parasitics(widths, lengths) if total > CP_LIMIT]
        if not over:
            return widths
        k = over[0]
        index = k - 1 if widths[k - 1] >= widths[k] else k
        widths[index] -= UNIT


def lvt_density():
    """Current per um at 0.5 V gate drive and 0.25 V drain in the wide-finger bins, slow corner."""
    section, temp = gmid.CORNERS["slow"]
    deck = f"""lvt drive density
.lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {section}
.temp {temp}
vg g 0 0.5
vd d 0 0.25
vp s 0 0.25
vsp top 0 0.5
xn d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=20 ad=29 as=29 pd=200.6 ps=200.6
xp s 0 top top sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=29 as=29 pd=200.6 ps=200.6
.control
set num_threads=1
op
print -i(vd) i(vp)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        path = pathlib.Path(work) / "lvt.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work)
    values = {}
    for line in done.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and "i(v" in parts[0]:
            values["n" if "vd" in parts[0] else "p"] = abs(float(parts[1])) / 100
    if len(values) != 2:
        raise RuntimeError("lvt density run failed:\n" + done.stdout[-1500:] + done.stderr[-1500:])
    return values["n"], values["p"]


def main():
    print("diode taper at tt, VOUT 2.8 V, 0.35 uA gross, 1 MHz", flush=True)
    chosen = size_diodes("tt")
    print(f"widths in {UNIT:g} um units; fast-corner reverse charge at most {FAST_SHARE:.0%} of C x {FAST_VIN} V")
    print(" k  source_V  W_um  L_um  gm/ID  vth_V  drop_V  reverse_pC  cost_V  fast_leak")
    for k, width, length, drop, lost, gm_id, vth, cost, leak in chosen:
        print(f"{k:2d}  {node_voltage(k):7.2f}  {width:5.0f}  {length:4.1f}  {gm_id:5.1f}  {vth:5.3f}  {drop:6.3f}"
              f"  {lost * 1e12:9.4f}  {cost:6.3f}  {leak:8.3f}")

    print("\nnode parasitic with the chosen widths (junctions, gate-bulk, doubled overlap, top-plate wiring)", flush=True)
    widths = [row[1] for row in chosen]
    lengths = [row[2] for row in chosen]
    widths = limit_widths(widths, lengths)
    print("  widths within the node limit:", " ".join(f"{width:g}" for width in widths))
    worst = 0.0
    for k, total in node_parasitics(widths, lengths):
        worst = max(worst, total)
        print(f"  n{k:<2d} {total * 1e12:5.2f} pF  coupling {PUMP_CAP / (PUMP_CAP + total):.3f}")
    print(f"  worst {worst * 1e12:.2f} pF against {CP_LIMIT * 1e12:.1f} pF", "ok" if worst <= CP_LIMIT else "OVER")

    print("\ndrivers, slow corner, 0.5 V", flush=True)
    density_n, density_p = lvt_density()
    load = 6 * (PUMP_CAP + 0.13e-12) + 0.1e-12
    width_n = 0.25 / density_n / 1e3
    width_p = 0.25 / density_p / 1e3
    print(f"  wide-finger lvt at L 0.35: {density_n * 1e9:.0f} nA/um n, {density_p * 1e9:.0f} nA/um p")
    print(f"  last stage for 1 kohm (0.25 V over the mid-swing current): n {width_n:.0f} um, p {width_p:.0f} um")
    print(f"  drawn: n 2000 um ({0.25 / (2000 * density_n):.0f} ohm), p 800 um ({0.25 / (800 * density_p):.0f} ohm)")
    print(f"  load {load * 1e12:.1f} pF, slew time at slow {load * 0.5 / (2000 * density_n) * 1e9:.0f} ns fall,"
          f" {load * 0.5 / (800 * density_p) * 1e9:.0f} ns rise")
    gate = 6.2e-15 * 0.35
    stages = [("last", 2000, 800), ("nmos gate driver", 200, 48), ("pmos gate driver", 16, 40), ("second", 30, 12), ("input", 2.5, 1.0)]
    for name, wn, wp in stages:
        print(f"  {name:17s} n {wn:6g} um  p {wp:5g} um  input {(wn + wp) * gate * 1e15 + (wn + wp) * 0.27:7.1f} fF")
    print("  the nmos gate driver pulls down 4x harder per pF than the pmos gate driver, and the pmos gate")
    print("  driver pulls up 3x harder per pF than the nmos gate driver, so each output device turns off first")

    print("\ndecoupling", flush=True)
    parasitic = max(total for _, total in node_parasitics(widths, lengths))
    charge = 6 * (CURRENT / FREQUENCY + (0.13e-12 + parasitic) * VIN)
    print(f"  charge a phase edge {charge * 1e12:.1f} pC (pumped charge and parasitic swing of six stages),"
          f" 300 pF gives {charge / 300e-12 * 1e3:.0f} mV of droop")
    print("  12 nfet_01v8_lvt of 1000 x 4 um at about 6.2 fF/um2 at 0.5 V: 298 pF")
    print("done")


if __name__ == "__main__":
    sys.exit(main())
