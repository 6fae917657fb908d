#!/usr/bin/env python3
"""Sizes of kindle_osc from the gm/ID tables."""

import math
import sys
import pathlib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid

BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19
TEMPERATURE = {"tt": 27.0, "slow": 0.0, "fast": 70.0}
SUPPLY = {"tt": 0.5, "slow": 0.5, "fast": 1.0}

# Operating point targets
REFERENCE_CURRENT = 35e-9
MIRROR_RATIO = 4
M1_WIDTH = 16.0
PMOS_LOWER_WIDTH = 0.5
RESISTOR_WIDTH, RESISTOR_LENGTH, RESISTOR_COUNT = 0.5, 2.9, 3
NODE_CAPACITANCE = 30e-15
STAGES = 5
NMOS_TO_PMOS = 24 / 7
RUN_PULLUP = 0.42 / PMOS_LOWER_WIDTH


def gate_for(table, current_per_um):
    """Gate voltage that gives a current per um of width."""
    return float(np.interp(math.log(current_per_um), np.log(np.maximum(table.id_w, 1e-30)), table.vgs))


def thermal(corner):
    return BOLTZMANN_Q * (TEMPERATURE[corner] + 273.15)


def main():
    print("kindle_osc sizing from sizing/gmid.py tables", flush=True)

    # Weak-inversion pair
    print("\nweak-inversion pair, nfet_01v8_lvt L = 0.35", flush=True)
    vbn = {}
    slope = {}
    for corner in ("tt", "slow", "fast"):
        table = gmid.table("nfet_01v8_lvt", corner, length=0.35)
        vbn[corner] = gate_for(table, REFERENCE_CURRENT / M1_WIDTH)
        slope[corner] = 1.0 / (thermal(corner) * float(np.nanmax(table.gm_id)))
        print(f"  {corner}: M1 W = {M1_WIDTH:g} um at {REFERENCE_CURRENT * 1e9:.0f} nA needs VBN = {vbn[corner]:.3f} V, "
              f"headroom to {SUPPLY[corner]:g} V is {SUPPLY[corner] - vbn[corner]:.3f} V, slope factor n = {slope[corner]:.2f}", flush=True)
    print(f"  M2 = {MIRROR_RATIO} x M1 = {MIRROR_RATIO * M1_WIDTH:g} um; wider M1 lowers VBN by n*Vt*ln(2) per doubling", flush=True)

    # PMOS mirror spread
    print("\nreference mirror, pfet_01v8_lvt L = 0.35", flush=True)
    for corner in ("tt", "slow", "fast"):
        table = gmid.table("pfet_01v8_lvt", corner, length=0.35)
        vsg = gate_for(table, REFERENCE_CURRENT / PMOS_LOWER_WIDTH)
        print(f"  {corner}: lower device W = {PMOS_LOWER_WIDTH:g} um needs Vsg = {vsg:.3f} V", flush=True)
    print("  the Vsg spread is why both starving currents are taken from VBP and VBN, never from a fixed gate voltage", flush=True)

    # Native resistor
    print(f"\nnative resistor, {RESISTOR_COUNT} x nfet_05v0_nvt W = {RESISTOR_WIDTH:g} L = {RESISTOR_LENGTH:g}, gate on VBN", flush=True)
    print("  first order: the upper devices' body effect is left out, so the real current is lower", flush=True)
    estimate = {}
    for corner in ("tt", "slow", "fast"):
        drop = slope[corner] * thermal(corner) * math.log(MIRROR_RATIO)
        table = gmid.table("nfet_05v0_nvt", corner, length=RESISTOR_LENGTH, vsb=0.0, vds=0.04)
        conductance = float(np.interp(vbn[corner], table.vgs, table.id_w)) * RESISTOR_WIDTH / 0.04
        current = drop * conductance / RESISTOR_COUNT
        estimate[corner] = current
        print(f"  {corner}: drop n*Vt*ln({MIRROR_RATIO}) = {drop * 1e3:.1f} mV, conductance {conductance * 1e6 / RESISTOR_COUNT:.3f} uA/V, "
              f"current {current * 1e9:.1f} nA", flush=True)

    # Ring frequency
    print("\nring, PMOS starver twice the reference's lower device, node = switch gates of the next stage, drains and wire", flush=True)
    print(f"ring, {STAGES} stages at {NODE_CAPACITANCE * 1e15:.0f} fF a node, NMOS starving current {NMOS_TO_PMOS:g} x PMOS", flush=True)
    for corner in ("tt", "slow", "fast"):
        pmos = estimate[corner] * 2.0
        nmos = pmos * NMOS_TO_PMOS
        half = NODE_CAPACITANCE * SUPPLY[corner] / 2
        period = STAGES * half * (1 / pmos + 1 / nmos)
        print(f"  {corner}: PMOS {pmos * 1e9:.0f} nA, NMOS {nmos * 1e9:.0f} nA, estimate {1e-6 / period:.2f} MHz at {SUPPLY[corner]:g} V", flush=True)
    print("  the NMOS current stays above the PMOS one because a 0 V-gate lvt PMOS switch leaks up to the starving current at fast", flush=True)

    # Stop gate
    print("\nstop gates, nfet_g5v0d10v5 W = 0.42 L = 0.5 against the RUN pull-up", flush=True)
    for corner, level in (("slow", 1.6), ("fast", 1.6)):
        table = gmid.table("nfet_g5v0d10v5", corner, length=0.5)
        sink = float(np.interp(level, table.vgs, table.id_w)) * 0.42
        print(f"  {corner}: HOLD at {level} V sinks {sink * 1e6:.2f} uA against about {RUN_PULLUP * REFERENCE_CURRENT * 1e9:.0f} nA", flush=True)

    # Start-up sink
    print("\nstart-up sink, nfet_05v0_nvt W = 1 L = 0.9 at 0 V gate", flush=True)
    for corner in ("tt", "slow", "fast"):
        table = gmid.table("nfet_05v0_nvt", corner, length=0.9, vsb=0.0, vds=0.5)
        print(f"  {corner}: {float(table.id_w[0]) * 1e9:.2f} nA, released once the 0.42 um mirror on VBP carries more", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
