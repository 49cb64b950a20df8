#!/usr/bin/env python3
"""Figures of one steering-hold study run (study.dat): means over whole
periods from the window start to the end, PCE, VDC2's band, SN's charges."""
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import rxmeas as rx  # noqa: E402


def main(path, t_from, name):
    d = rx.load(path)
    t = d["time"]
    n = int((t[-1] - t_from) / rx.T0)
    a, b = rx.periods(t_from, n)
    v1, v2 = d["vdc1"], d["vdc2"]
    sel = (t >= a) & (t <= b)
    pce, pin, pout = rx.pce_pct(t, v1, d["il1"], v2, d["il2"], d["ac"] - v2, d["icoil"], a, b)
    cond = rx.sn_conductions(t, d["isn"], a, b)
    qf = np.array([c[0] for c in cond])
    qr = np.array([c[1] for c in cond])
    r = {
        "name": name,
        "vdc1": rx.mean(t, v1, a, b), "vdc2": rx.mean(t, v2, a, b),
        "v2min": float(v2[sel].min()), "v2max": float(v2[sel].max()),
        "acmin": float(d["ac"][sel].min()), "acmax": float(d["ac"][sel].max()),
        "pce": pce, "pin_mw": 1e3 * pin,
        "codemin": float(d["code"][sel].min()), "codemax": float(d["code"][sel].max()),
        "p4": rx.mean(t, d["ovp"], a, b),
        "qf_nc": 1e9 * float(qf.mean()), "qr_nc": 1e9 * float(qr.mean()),
        "qr_max_nc": 1e9 * float(qr.max()), "irev_ma": -1e3 * float(d["isn"][sel].min()),
        "ncond": len(cond), "nper": n,
    }
    r["err1"] = rx.err_pct(r["vdc1"], rx.VDC1_T)
    r["err2"] = rx.err_pct(r["vdc2"], rx.VDC2_T)
    print(json.dumps(r))


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
