#!/usr/bin/env python3
# ============================================================================
# ladder_ratios.py  --  capacitor ratios of the LDI elliptic ladder
# ============================================================================
"""Capacitor ratios of the fifth-order elliptic switched-capacitor ladder.

The doubly terminated LC prototype (0.5 dB ripple, 34 dB stopband) is mapped
to LDI integrators clocked at 8.064 kHz. The source termination samples its
own output half a clock late and the load termination takes it at once, so
the two termination phase errors cancel. Nodes are scaled to 0.50 V peak for
the largest input, and each integrator is then impedance-scaled so that its
smallest capacitor is one unit.

Run with no argument to print the table typed into xschem/cap_array.sch; with
--json FILE it also writes the ladder's decaying modes for the ripple fit.
"""

import argparse
import json
import math
import sys

import numpy as np

# ----------------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------------

CLOCK_HZ = 8064.0
EDGE_HZ = 254.6
PROTOTYPE = {"C1": 0.995, "C2": 1.177, "L2": 0.580, "C3": 1.730,
             "C4": 0.372, "L4": 0.958, "C5": 1.420}
INPUT_PEAK_V = 0.42
NODE_PEAK_V = 0.50
UNIT_F = 0.25e-12
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18

NODES = ["V1", "I2", "V3", "I4", "V5"]
PHASE = {"V1": 1, "I2": 2, "V3": 1, "I4": 2, "V5": 1}


# ----------------------------------------------------------------------------
# Ladder branches
# ----------------------------------------------------------------------------
# Each branch is a capacitor into the summing node of `into`, from `source`
# (a node name or "IN"). kind: "delayed" samples its source in the other
# phase, "direct" tracks its source in the integrating phase and is cleared
# in the other, "coupling" is unswitched. sign is the charge sign at the
# summing node; a negative sign is made by crossing the differential lines.

def branches():
    p = PROTOTYPE
    return [
        # name   into  source kind        sign  prototype value
        ("CIN",  "V1", "IN",  "delayed",  +1, 2.0),
        ("CQ12", "V1", "I2",  "delayed",  -1, 1.0),
        ("CD1",  "V1", "V1",  "delayed",  -1, 1.0),
        ("CC31", "V1", "V3",  "coupling", +1, p["C2"]),
        ("CQ21", "I2", "V1",  "delayed",  +1, 1.0),
        ("CQ23", "I2", "V3",  "delayed",  -1, 1.0),
        ("CQ32", "V3", "I2",  "delayed",  +1, 1.0),
        ("CQ34", "V3", "I4",  "delayed",  -1, 1.0),
        ("CC13", "V3", "V1",  "coupling", +1, p["C2"]),
        ("CC53", "V3", "V5",  "coupling", +1, p["C4"]),
        ("CQ43", "I4", "V3",  "delayed",  +1, 1.0),
        ("CQ45", "I4", "V5",  "delayed",  -1, 1.0),
        ("CQ54", "V5", "I4",  "delayed",  +1, 1.0),
        ("CD5",  "V5", "V5",  "direct",   -1, 1.0),
        ("CC35", "V5", "V3",  "coupling", +1, p["C4"]),
    ]


def integrating_prototype():
    p = PROTOTYPE
    return {"V1": p["C1"] + p["C2"], "I2": p["L2"],
            "V3": p["C2"] + p["C3"] + p["C4"], "I4": p["L4"],
            "V5": p["C4"] + p["C5"]}


# ----------------------------------------------------------------------------
# Ladder in units of the switched capacitor
# ----------------------------------------------------------------------------

def lossless_scale(clock_hz=CLOCK_HZ, edge_hz=EDGE_HZ):
    """Integrating capacitor per unit of prototype value, LDI prewarped."""
    period = 1.0 / clock_hz
    omega = 2.0 / period * math.sin(math.pi * edge_hz * period)
    return 1.0 / (omega * period)


def unscaled_ladder(clock_hz=CLOCK_HZ, edge_hz=EDGE_HZ):
    k = lossless_scale(clock_hz, edge_hz)
    integ = {n: v * k for n, v in integrating_prototype().items()}
    caps = []
    for name, into, source, kind, sign, value in branches():
        if kind == "coupling":
            value = value * k
        caps.append({"name": name, "into": into, "source": source,
                     "kind": kind, "sign": sign, "value": value})
    return integ, caps


# ----------------------------------------------------------------------------
# Clocked state equations
# ----------------------------------------------------------------------------
# State x(n) = [V1 V3 V5 at the end of phase 1 of clock n,
#               I2 I4 at the end of the phase 2 before it].
# Phase 1: charge balance at each V summing node, solved together because
# the coupling capacitors tie V1, V3 and V5. Phase 2: I nodes from V(n).
# A finite OTA gain puts -X/gain on each summing node.

def state_matrices(integ, caps, gain=math.inf):
    index = {n: i for i, n in enumerate(["V1", "V3", "V5", "I2", "I4"])}
    a_v = np.zeros((3, 3)); b_v_prev = np.zeros((3, 5)); b_v_in = np.zeros(3)
    inv = 0.0 if math.isinf(gain) else 1.0 / gain

    # phase 1, V nodes: sum of charge changes at the summing node is zero
    for row, node in enumerate(["V1", "V3", "V5"]):
        ci = integ[node]
        # integrating capacitor: ci*(vx - X), vx = -X*inv
        a_v[row, index[node]] += ci * (1 + inv)
        b_v_prev[row, index[node]] += ci * (1 + inv)
        # node voltage of switched capacitors joining the node
        switched = sum(c["value"] for c in caps
                       if c["into"] == node and c["kind"] != "coupling")
        a_v[row, index[node]] += switched * inv
        for c in caps:
            if c["into"] != node:
                continue
            if c["kind"] == "coupling":
                col = index[c["source"]]
                a_v[row, index[node]] += c["value"] * inv
                b_v_prev[row, index[node]] += c["value"] * inv
                a_v[row, col] += -c["sign"] * c["value"]
                b_v_prev[row, col] += -c["sign"] * c["value"]
            elif c["kind"] == "direct":
                a_v[row, index[c["source"]]] += -c["sign"] * c["value"]
            elif c["source"] == "IN":
                b_v_in[row] += c["sign"] * c["value"]
            else:
                b_v_prev[row, index[c["source"]]] += c["sign"] * c["value"]

    # a_v @ V(n) = b_v_prev @ x(n-1) + b_v_in * u

    def step(x_prev, u):
        v_now = np.linalg.solve(a_v, b_v_prev @ x_prev + b_v_in * u)
        i_now = np.zeros(2)
        for row, node in enumerate(["I2", "I4"]):
            ci = integ[node]
            switched = sum(c["value"] for c in caps
                           if c["into"] == node and c["kind"] != "coupling")
            drive = 0.0
            for c in caps:
                if c["into"] == node:
                    drive += c["sign"] * c["value"] * v_now[index[c["source"]]]
            i_prev = x_prev[index[node]]
            i_now[row] = (ci * (1 + inv) * i_prev + drive) / (ci * (1 + inv) + switched * inv)
        return np.concatenate([v_now, i_now])

    size = 5
    a = np.zeros((size, size))
    for j in range(size):
        e = np.zeros(size); e[j] = 1.0
        a[:, j] = step(e, 0.0)
    b = step(np.zeros(size), 1.0)
    return a, b, index


def response(integ, caps, freqs_hz, gain=math.inf, clock_hz=CLOCK_HZ):
    """Phasor of every node per volt of input at each frequency."""
    a, b, index = state_matrices(integ, caps, gain)
    period = 1.0 / clock_hz
    out = []
    for f in freqs_hz:
        z = np.exp(2j * math.pi * f * period)
        x = np.linalg.solve(np.eye(5) - a / z, b) * z ** -0.5
        out.append(x)
    return np.array(out), index


def modes(integ, caps, gain=math.inf, clock_hz=CLOCK_HZ):
    a, _, _ = state_matrices(integ, caps, gain)
    period = 1.0 / clock_hz
    result = []
    for lam in np.linalg.eigvals(a):
        s = np.log(lam) / period
        if s.imag < -1e-9:
            continue
        result.append({"freq_hz": float(abs(s.imag) / (2 * math.pi)),
                       "tau_s": float(-1.0 / s.real)})
    return sorted(result, key=lambda m: -m["tau_s"])


# ----------------------------------------------------------------------------
# Node and impedance scaling
# ----------------------------------------------------------------------------

def scaled_ladder(clock_hz=CLOCK_HZ, edge_hz=EDGE_HZ):
    integ, caps = unscaled_ladder(clock_hz, edge_hz)
    freqs = np.linspace(1.0, clock_hz / 2, 4000)
    x, index = response(integ, caps, freqs)
    peak = {n: np.max(np.abs(x[:, index[n]])) * INPUT_PEAK_V for n in NODES}
    alpha = {n: NODE_PEAK_V / peak[n] for n in NODES}

    # a node scaled by alpha: its input capacitors times alpha
    # (relative to its integrating capacitor), read by others over alpha
    for c in caps:
        gain_in = alpha[c["into"]]
        gain_out = 1.0 if c["source"] == "IN" else alpha[c["source"]]
        c["value"] *= gain_in / gain_out

    # each integrator: smallest capacitor at its node is one unit
    for node in NODES:
        members = [c["value"] for c in caps if c["into"] == node]
        factor = 1.0 / min(members + [integ[node]])
        integ[node] *= factor
        for c in caps:
            if c["into"] == node:
                c["value"] *= factor
    return integ, caps, peak, alpha


# ----------------------------------------------------------------------------
# Unit capacitors
# ----------------------------------------------------------------------------

def unit_side_um():
    """Square unit side that gives UNIT_F with the edge capacitance."""
    a, b, c = MIM_AREA_F_PER_UM2, 4 * MIM_EDGE_F_PER_UM, -UNIT_F
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def fraction_side_um(fraction):
    a, b, c = MIM_AREA_F_PER_UM2, 4 * MIM_EDGE_F_PER_UM, -fraction * UNIT_F
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def split_units(value, least_fraction=0.12, snap=1e-6):
    """Integer units plus one fractional unit; a small remainder is folded
    into a larger fractional unit so no plate falls under the kit's minimum."""
    # Snap before the floor because a count of exactly one unit can come
    # out as 0.9999999 on one host and 1.0000001 on another.
    nearest = round(value)
    if abs(value - nearest) <= snap:
        return int(nearest), 0.0

    whole = int(math.floor(value))
    fraction = value - whole
    if fraction < 1e-3:
        return whole, 0.0
    if fraction < least_fraction and whole >= 1:
        return whole - 1, fraction + 1.0
    return whole, fraction


def rounded_side(side_um):
    return round(side_um / 0.005) * 0.005


def realised(value):
    whole, fraction = split_units(value)
    unit = rounded_side(unit_side_um())
    cap_unit = MIM_AREA_F_PER_UM2 * unit ** 2 + 4 * MIM_EDGE_F_PER_UM * unit
    total = whole * cap_unit
    side = 0.0
    if fraction:
        side = rounded_side(fraction_side_um(fraction))
        total += MIM_AREA_F_PER_UM2 * side ** 2 + 4 * MIM_EDGE_F_PER_UM * side
    return whole, fraction, side, total / cap_unit


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def flatness_and_attenuation(integ, caps, gain=math.inf, clock_hz=CLOCK_HZ):
    band = np.linspace(67.0, 254.1, 400)
    x, index = response(integ, caps, band, gain, clock_hz)
    mag = 20 * np.log10(np.abs(x[:, index["V5"]]))
    pair, _ = response(integ, caps, [150.0, 300.0], gain, clock_hz)
    a150, a300 = 20 * np.log10(np.abs(pair[:, index["V5"]]))
    return float(mag.max() - mag.min()), float(a150 - a300)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--json", help="write modes and capacitors here")
    args = parser.parse_args(argv)

    integ, caps, peak, alpha = scaled_ladder()
    unit = rounded_side(unit_side_um())

    print(f"clock {CLOCK_HZ:.1f} Hz, LDI edge {EDGE_HZ:.1f} Hz, "
          f"unit {UNIT_F * 1e15:.0f} fF = {unit:.3f} um square")
    print()
    print(f"{'capacitor':10s} {'node':5s} {'from':5s} {'kind':9s} {'sign':>4s} "
          f"{'units':>8s} {'whole':>5s} {'frac':>6s} {'side_um':>8s} {'built':>8s} {'error_pct':>9s}")
    rows = [{"name": "CA_" + n, "into": n, "source": n, "kind": "integrate",
             "sign": 0, "value": integ[n]} for n in NODES] + caps
    for c in rows:
        whole, fraction, side, built = realised(c["value"])
        c.update(whole=whole, fraction=fraction, side_um=side, built=built)
        error = (built / c["value"] - 1) * 100
        print(f"{c['name']:10s} {c['into']:5s} {c['source']:5s} {c['kind']:9s} "
              f"{c['sign']:+4d} {c['value']:8.4f} {whole:5d} {fraction:6.4f} "
              f"{side:8.3f} {built:8.4f} {error:9.4f}")

    total = sum(c["value"] for c in rows)
    print()
    print(f"units per side {total:.2f}, both halves {2 * total * UNIT_F * 1e12:.1f} pF")
    print("node peaks before scaling (V, for %.2f V peak in): " % INPUT_PEAK_V
          + " ".join(f"{n} {peak[n]:.3f}" for n in NODES))

    for gain_db in (math.inf, 60.0):
        gain = math.inf if math.isinf(gain_db) else 10 ** (gain_db / 20)
        flat, att = flatness_and_attenuation(integ, caps, gain)
        label = "ideal" if math.isinf(gain_db) else f"A0 {gain_db:.0f} dB"
        print(f"{label:10s} flatness 67-254.1 Hz {flat:.3f} dB, "
              f"150 Hz over 300 Hz {att:.2f} dB")

    for shift in (-0.65, 0.75):
        clock = CLOCK_HZ * (1 + shift / 100)
        flat, att = flatness_and_attenuation(integ, caps, 10 ** 3, clock)
        print(f"edge {shift:+.2f} %, A0 60 dB: flatness {flat:.3f} dB, attenuation {att:.2f} dB")

    found = modes(integ, caps)
    print("modes: " + ", ".join(f"{m['freq_hz']:.1f} Hz tau {m['tau_s'] * 1e3:.2f} ms"
                                for m in found))

    if args.json:
        with open(args.json, "w") as handle:
            json.dump({"clock_hz": CLOCK_HZ, "edge_hz": EDGE_HZ,
                       "unit_f": UNIT_F, "modes": found,
                       "integrating": integ,
                       "capacitors": [{k: c[k] for k in ("name", "into", "source", "kind",
                                                         "sign", "value", "whole",
                                                         "fraction", "side_um")}
                                      for c in rows]},
                      handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
