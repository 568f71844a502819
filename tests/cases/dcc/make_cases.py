"""Writes the duty bench's test windows (tests/test_dcc.py): python3 tests/cases/dcc/make_cases.py.

Each file is in the deck's wrdata layout (benches/dcc.sp): for every vector a scale column and a
value column. The outputs are trapezoids of 1.8 V with 100 ps linear edges, each edge centred on
the instant where the duty puts the crossing of vdd / 2; bo the same; the input a sine of 0.5 V
peak with a DC offset; chop and done levels. Time points are 1/12 of a period apart, moved by a
fixed pattern so that no point falls on a crossing. Generated files: do not edit them by hand.
"""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
EDGE = 100e-12


def trap(t, T, duty, t0=0.0):
    """A trapezoid that crosses vdd/2 rising at t0 + k T and falling at t0 + k T + duty T."""
    u = (t - t0) % T
    tf = duty * T
    for c, up in ((0.0, True), (tf, False), (T, True)):
        if abs(u - c) <= EDGE / 2:
            x = (u - c) / EDGE + 0.5
            return VDD * (x if up else 1 - x)
    return VDD if 0 < u < tf else 0.0


def sine(t, T, duty):
    """0.5 V peak sine with the offset that gives it the duty above 0 V."""
    return 0.5 * math.sin(2 * math.pi * t / T) + 0.5 * math.sin(math.pi * (duty - 0.5))


def write(name, cols, n_per, f=2.4e9, pts=12, start=1.0e-6):
    T = 1 / f
    n = n_per * pts + pts // 2
    rows = []
    for i in range(n):
        t = start + (i + 0.3 + 0.2 * math.sin(1.7 * i)) * T / pts
        rows.append([fn(t, T) for fn in cols])
    with open(os.path.join(HERE, name), "w") as fh:
        for i, r in enumerate(rows):
            t = start + (i + 0.3 + 0.2 * math.sin(1.7 * i)) * T / pts
            fh.write(" ".join(f"{t:.12e} {v:.9e}" for v in r) + "\n")


def main():
    P = 12   # whole periods in each window (the tests set the least to 10)
    # pre-trim window: clk_out 47.00 %, clk_outb 52.50 % (clk_out is the farther), bo 44.0 %, input 45 %
    write("pre_out_far.txt", [lambda t, T: trap(t, T, 0.47), lambda t, T: trap(t, T, 0.525, 0.47 * T),
                              lambda t, T: trap(t, T, 0.44), lambda t, T: sine(t, T, 0.45)], P)
    # the other order: clk_out 51.00 %, clk_outb 47.50 % (clk_outb is the farther)
    write("pre_outb_far.txt", [lambda t, T: trap(t, T, 0.51), lambda t, T: trap(t, T, 0.475, 0.51 * T),
                               lambda t, T: trap(t, T, 0.56), lambda t, T: sine(t, T, 0.55)], P)
    hi, lo = (lambda t, T: VDD), (lambda t, T: 0.0)
    fin = [lambda t, T: trap(t, T, 0.4985), lambda t, T: trap(t, T, 0.5030, 0.4985 * T),
           lambda t, T: trap(t, T, 0.44), lambda t, T: sine(t, T, 0.45)]
    # final window: clk_out 49.85 %, clk_outb 50.30 %, chop 0, done 1
    write("fin_good.txt", fin + [lo, hi], P)
    # done falls to 0 for a moment: the search had not ended
    write("fin_not_done.txt", fin + [lo, lambda t, T: 0.0 if 1.0e-6 + 3 * T < t < 1.0e-6 + 4 * T else VDD], P)
    # chop at 1 in the final window
    write("fin_chop.txt", fin + [lambda t, T: VDD if t > 1.0e-6 + 6 * T else 0.0, hi], P)
    # too few whole periods
    write("pre_short.txt", [lambda t, T: trap(t, T, 0.47), lambda t, T: trap(t, T, 0.525, 0.47 * T),
                            lambda t, T: trap(t, T, 0.44), lambda t, T: sine(t, T, 0.45)], 6)
    # the clock at 2.0 GHz, not 2.4
    write("pre_wrong_clock.txt", [lambda t, T: trap(t, T, 0.47), lambda t, T: trap(t, T, 0.525, 0.47 * T),
                                  lambda t, T: trap(t, T, 0.44), lambda t, T: sine(t, T, 0.45)], P, f=2.0e9)
    # search windows (dcc_srch.txt): vc, chop and the five margins in volts. chop is 1 over
    # periods 4 to 7; vc is 0.80 V before, 0.90 V during (0.95 V for a fifth of a period), 0.70 V after
    # (0.60 V for a fifth of a period outside the reading, which must not count). Margins 0.8 V
    # but for a fifth of a period each: Xm2 least
    # (0.040 V for a fifth of a period), then the tail (0.060 V); the other order in srch_other.txt.
    def vc(t, T):
        u = (t - 1.0e-6) / T
        if 4 <= u < 8:
            return 0.95 if 5.0 <= u < 5.2 else 0.90
        return 0.60 if 9.0 <= u < 9.2 else (0.80 if u < 4 else 0.70)
    chop = lambda t, T: VDD if 4 <= (t - 1.0e-6) / T < 8 else 0.0
    dip = lambda lo, at: (lambda t, T: lo if at <= (t - 1.0e-6) / T < at + 0.2 else 0.800)
    write("srch_good.txt", [vc, chop, dip(0.200, 2.0), dip(0.040, 6.0), dip(0.060, 10.0),
                            dip(0.500, 3.0), dip(0.450, 7.0)], P)
    write("srch_other.txt", [vc, chop, dip(0.200, 2.0), dip(0.060, 6.0), dip(0.040, 10.0),
                             dip(0.500, 3.0), dip(0.450, 7.0)], P)
    write("srch_no_chop.txt", [vc, lambda t, T: 0.0, dip(0.200, 2.0), dip(0.040, 6.0),
                               dip(0.060, 10.0), dip(0.500, 3.0), dip(0.450, 7.0)], P)
    # garbled: a good window with one line cut short and one word in it
    with open(os.path.join(HERE, "pre_out_far.txt")) as fh:
        lines = fh.read().splitlines()
    lines[20] = lines[20][:40]
    lines[30] = "Warning: " + lines[30]
    with open(os.path.join(HERE, "pre_garbled.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
