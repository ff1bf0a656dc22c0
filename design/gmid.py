#!/usr/bin/env python3
# gm/ID and delay tables
"""Sweep the kit's devices in ngspice and write design/gmid_table.csv and
design/delay_table.csv. Run from the project root: python3 design/gmid.py"""
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/combined/sky130.lib.spice"
HERE = os.path.dirname(os.path.abspath(__file__))

# device, polarity, width, lengths, |vds|, supply
DEVICES = [
    ("nfet_g5v0d10v5", "n", 10.0, [0.5, 1.0], 0.8),
    ("pfet_g5v0d10v5", "p", 10.0, [0.5, 1.0], 0.8),
    ("nfet_01v8_lvt", "n", 4.0, [0.5, 1.0], 0.4),
    ("nfet_01v8", "n", 4.0, [0.15, 0.5], 0.4),
    ("pfet_01v8", "p", 4.0, [0.15, 0.5], 0.4),
]
CORNERS = [("tt", 25, 1.8), ("ss", -40, 1.6), ("ff", 85, 1.98), ("fs", -40, 1.6), ("sf", 85, 1.6)]
VGS_STEP = 0.01


def run_deck(text):
    with tempfile.TemporaryDirectory() as work:
        deck = os.path.join(work, "deck.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
        data = os.path.join(work, "out.txt")
        if result.returncode != 0 or not os.path.exists(data):
            sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        return np.loadtxt(data)


def sweep(device, polarity, width, length, vds, corner, temp, vmax):
    sign = 1 if polarity == "n" else -1
    body = "0" if polarity == "n" else "vb"
    deck = f"""* gm/ID sweep
.lib {PDK} {corner}
.temp {temp}
vb vb 0 {vmax}
vd d 0 {sign * vds if polarity == 'n' else vmax - vds}
vg g 0 0
xm d g s {body} sky130_fd_pr__{device} w={width} l={length} ad={width*0.29} as={width*0.29} pd={2*width+0.58} ps={2*width+0.58}
vs s 0 {0 if polarity == 'n' else vmax}
.control
set num_threads=1
dc vg 0 {vmax} {VGS_STEP}
wrdata out.txt i(vd)
.endc
.end
"""
    data = run_deck(deck)
    vg = data[:, 0]
    current = np.abs(data[:, 1])
    vgs = vg if polarity == "n" else vmax - vg
    order = np.argsort(vgs)
    return vgs[order], current[order]


def inverter_delay(corner, temp, vdd, thick):
    if thick:
        nmos, pmos, wn, wp, length = "nfet_g5v0d10v5", "pfet_g5v0d10v5", 1.0, 2.0, 0.5
    else:
        nmos, pmos, wn, wp, length = "nfet_01v8", "pfet_01v8", 0.42, 0.84, 0.15

    def inverter(name, inp, out, scale):
        n, p = wn * scale, wp * scale
        return (f"xn{name} {out} {inp} 0 0 sky130_fd_pr__{nmos} w={n} l={length} ad={n*0.29} as={n*0.29} pd={2*n+0.58} ps={2*n+0.58}\n"
                f"xp{name} {out} {inp} vdd vdd sky130_fd_pr__{pmos} w={p} l={length} ad={p*0.29} as={p*0.29} pd={2*p+0.58} ps={2*p+0.58}\n")

    # fanout-of-four chain, delay taken on the third stage
    stages = "".join(inverter(str(k), f"n{k}", f"n{k+1}", 4 ** k) for k in range(4))
    deck = f"""* FO4 delay
.lib {PDK} {corner}
.temp {temp}
vdd vdd 0 {vdd}
vin n0 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)
{stages}
.control
set num_threads=1
tran 2p 9n
meas tran tf trig v(n2) val={vdd/2} rise=1 targ v(n3) val={vdd/2} fall=1
meas tran tr trig v(n2) val={vdd/2} fall=1 targ v(n3) val={vdd/2} rise=1
echo "$&tf $&tr" > out.txt
.endc
.end
"""
    values = run_deck(deck)
    return float(values[0]), float(values[1])


def main():
    rows = []
    for corner, temp, vdd in CORNERS:
        for device, polarity, width, lengths, vds in DEVICES:
            vmax = 3.3 if "g5v0" in device else 1.8
            for length in lengths:
                print(f"sweeping {device} l={length} at {corner}", flush=True)
                vgs, current = sweep(device, polarity, width, length, vds, corner, temp, vmax)
                gm = np.gradient(current, vgs)
                # threshold by linear extrapolation at peak gm
                peak = int(np.argmax(gm))
                vth = vgs[peak] - current[peak] / gm[peak]
                for target in (5, 10, 15, 20, 25):
                    ratio = gm / np.maximum(current, 1e-15)
                    valid = np.where((ratio <= target) & (current > 1e-10) & (gm > 0))[0]
                    if len(valid) == 0:
                        continue
                    k = valid[0]
                    rows.append({
                        "corner": corner, "device": device, "w_um": width, "l_um": length, "vds_v": vds,
                        "gm_id": target, "vgs_v": round(float(vgs[k]), 3),
                        "id_per_w_ua_um": float(f"{current[k] / width * 1e6:.4g}"),
                        "vth_elr_v": round(float(vth), 3),
                    })
                # strong inversion point for switch sizing
                k = int(np.argmin(np.abs(vgs - min(vmax, vdd))))
                rows.append({
                    "corner": corner, "device": device, "w_um": width, "l_um": length, "vds_v": vds,
                    "gm_id": round(float(gm[k] / current[k]), 2), "vgs_v": round(float(vgs[k]), 3),
                    "id_per_w_ua_um": round(float(current[k] / width * 1e6), 4), "vth_elr_v": round(float(vth), 3),
                })
    with open(os.path.join(HERE, "gmid_table.csv"), "w", newline="") as handle:
        handle.write("# generated by design/gmid.py from ngspice sweeps of the kit's models\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    delays = []
    for corner, temp, vdd in CORNERS:
        for thick in (True, False):
            print(f"FO4 delay, {'g5v0d10v5' if thick else '01v8'} at {corner}", flush=True)
            fall, rise = inverter_delay(corner, temp, vdd, thick)
            delays.append({"corner": corner, "temp_c": temp, "vdd_v": vdd,
                           "family": "g5v0d10v5 l=0.5" if thick else "01v8 l=0.15",
                           "fo4_fall_ps": round(fall * 1e12, 1), "fo4_rise_ps": round(rise * 1e12, 1)})
    with open(os.path.join(HERE, "delay_table.csv"), "w", newline="") as handle:
        handle.write("# generated by design/gmid.py from ngspice FO4 chains of the kit's models\n")
        writer = csv.DictWriter(handle, fieldnames=list(delays[0]))
        writer.writeheader()
        writer.writerows(delays)
    print(f"wrote {len(rows)} gm/ID rows and {len(delays)} delay rows")


if __name__ == "__main__":
    main()
