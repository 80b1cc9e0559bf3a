# Loop design numbers

The loop filter is designed for a pump current of 200 uA (trim code 3), a 125 MHz reference, N = 14.8 (ADC clock over reference) and an oscillator gain of 45 MHz/V at the ADC clock (90 MHz/V at the oscillator). The numbers below come from the ideal equations of the charge-pump loop, evaluated with numpy by the script at the end (model, no transistors). The filter impedance measured on the schematic agrees with them (see the last section).

## Present values

The two-slice PMOS varactor raised the oscillator gain to 77 to 86 MHz/V at the ADC clock near the lock points at tt (model bench on the schematic). The netlist is the design below rescaled by k = 1.6 for 72 MHz/V (R1 7.27 kOhm, C1 137.3 pF, C2 0.8 pF), and the pump trim takes the rest of the gain. The varactor gates follow vctrl through their bias resistors, 5.4 pF behind 707 ohm at tt, so they take the place of C3, and R3 is 500 ohm. The fitted third-order filter from the pump to the gates is R1 7.25 kOhm, C1 137.5 pF, C2 1.17 pF, R3 1.32 kOhm and C3 5.53 pF, within 0.35 % of the measured transimpedance up to 20 MHz (model bench at tt). With the gates' capacitance on it, the first ripple pole sits near 3 MHz, about three times the crossover, and the model's peaking at tt is at most 1.29 dB. The figures below are those of the first design at 45 MHz/V.

## Filter values

| Element | Value | Reason |
|---|---|---|
| R1 | 11.63 kOhm | zero at a seventh of the crossover (159.6 kHz) |
| C1 | 85.8 pF | sets the crossover at 1.117 MHz with R1 |
| C2 | 0.6 pF in all, of which 0.5 pF is cap_cmim and about 0.1 pF is the pump output | first ripple pole at 11.5 MHz, 10.3 times the crossover |
| R3 | 4.75 kOhm | R3-C3 corner at 67 MHz, 60 times the crossover |
| C3 | 0.5 pF in all, of which 0.4 pF is cap_cmim and about 0.1 pF is assumed at the oscillator's control input | second ripple pole at 134 MHz, 120 times the crossover |

The total capacitance is 86.9 pF. C2 and C3 are small because a ripple pole closer than ten times the crossover widens the bandwidth spread beyond 1.05 to 1.8 MHz. The two real poles of the transimpedance are the roots of its quadratic denominator, not the simple RC corners.

## Loop figures

At the design point the crossover is 1.117 MHz with 75.9 degrees of phase margin, and the closed loop has a bandwidth of 1.408 MHz and 0.86 dB of peaking. The spread covers an oscillator gain 25 % low to 25 % high and R and C each 0.9 to 1.1 times nominal (RC 0.81 to 1.21).

| Case | Closed-loop bandwidth | Peaking |
|---|---|---|
| spread, pump current proportional to 1/R | 1.058 to 1.787 MHz | at most 1.26 dB |
| spread, pump current fixed | 0.970 to 1.982 MHz | at most 1.36 dB |

The design window of 1.05 to 1.8 MHz and 1.3 dB holds only if the pump current follows 1/R, as the bias block's V/R currents give. With a fixed pump current the lowest bandwidth (gain 25 % low, resistors low, capacitors high) falls to 0.97 MHz, under the specification's 1.0 MHz. Another 0.1 pF at the pump output or at the oscillator input moves the upper bandwidth to 1.81 and 1.83 MHz, with peaking unchanged at 1.27 dB.

## Rescaling for the measured oscillator gain

Every value is written once, as a parameter of circuits/loop_filter.spice. If the product of the pump gain near lock and the oscillator gain at the ADC clock is k times 200 uA times 45 MHz/V, multiply C1, C2 and C3 by k and divide R1 and R3 by k. This keeps every time constant and the crossover. With the pump gain near lock of about 1.1 times 200 uA and no rescaling, the same spread gives 1.15 to 1.96 MHz (gain 1.09) or 1.19 to 2.04 MHz (gain 1.13) with peaking of at most 1.18 dB, so the filter must be rescaled once both gains are measured. The cap_cmim part of C2 and C3 is the total less the pump output (about 0.1 pF) and less the oscillator's control input, which must be measured. Alternatively the pump trim can absorb part of a gain error, in steps of 25 or 50 uA.

## Schematic check (filter bench, loop_filter.sp)

| Figure | tt | slow | fast | ideal equations |
|---|---|---|---|---|
| zero (kHz) | 159.8 | 129.4 | 199.0 | 159.6 |
| phase of the transimpedance back at -45 deg (MHz) | 9.45 | 7.60 | 11.56 | 9.65 |
| R3-C3 corner, with 0.1 pF load (MHz) | 66.3 | 54.9 | 80.6 | 67.0 |
| capacitance from the impedance at 10 kHz (pF) | 86.9 | 95.5 | 78.3 | 86.9 |
| impedance at 1 MHz (kOhm) | 11.54 | 12.87 | 10.38 | 11.58 |

These are schematic figures from loop_filter.sp, with the idle transistor pump on the input and a 0.1 pF capacitor standing for the oscillator input. The pump output adds about 0.13 pF to C2, a little more than the 0.1 pF assumed, which moves the -45 deg point from 9.65 to 9.45 MHz. At the slow corner the RC product is 1.235 (the resistor's temperature coefficient at 125 C adds to the wcs corner), slightly outside the 0.81 to 1.21 that the design covers.

## Pump gain near lock

The PFD bench (pfd.sp) shows that the charge per cycle grows faster near zero phase error than at 200 ps: the slope between -30 and +30 ps is 1.09 to 1.14 times the slope between -200 and +200 ps at every corner (schematic). The phase-domain model should take the pump gain near lock from that bench (icp_small_signal_ua) rather than the nominal 200 uA; at the nominal oscillator gain this raises the crossover by about 10 %.

## Script

```python
import numpy as np

ICP = 200e-6          # A, nominal pump current (trim code 3)
KV = 45e6             # Hz/V at the ADC clock, 90 MHz/V at the oscillator
N = 14.8              # ADC clock / reference
ZERO_RATIO = 7.0      # crossover / zero
C2_TOTAL = 0.6e-12    # C2 with the pump's own output capacitance
C3_TOTAL = 0.5e-12    # C3 with the oscillator's control input
R3_POLE_RATIO = 60.0  # R3-C3 corner / crossover
BW_LOW, BW_HIGH, PEAK_MAX = 1.05e6, 1.8e6, 1.3

def impedance(f, r1, c1, c2, r3, c3):
    s = 2j * np.pi * f
    shunt = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3)))
    return shunt / (1 + s * r3 * c3)

def open_loop(f, values, icp=ICP, kv=KV):
    return icp * kv * impedance(f, *values) / (N * 2j * np.pi * f)

def figures(values, icp=ICP, kv=KV):
    f = np.logspace(4, 8.5, 20001)
    g = open_loop(f, values, icp, kv)
    closed = 20 * np.log10(np.abs(g / (1 + g)))
    k = np.argmax(np.abs(g) < 1)
    return {"fc": f[k], "pm": 180 + np.degrees(np.angle(g[k])),
            "bw": f[np.nonzero(closed > -3)[0][-1]], "peak": closed.max()}

def poles(r1, c1, c2, r3, c3):
    a0 = c1 + c2 + c3
    a1 = c1 * r3 * c3 + c2 * (r1 * c1 + r3 * c3) + c3 * r1 * c1
    a2 = c2 * r1 * c1 * r3 * c3
    return sorted(np.abs(np.roots([a2, a1, a0])) / (2 * np.pi))

def design(fc):
    # zero at fc / ZERO_RATIO, R3-C3 corner fixed, C1 set for unity gain at fc
    wc = 2 * np.pi * fc
    t2 = ZERO_RATIO / wc
    r3 = 1 / (R3_POLE_RATIO * wc * C3_TOTAL)
    c1 = 100e-12
    for _ in range(40):
        c1 *= abs(open_loop(np.array([fc]), [t2 / c1, c1, C2_TOTAL, r3, C3_TOTAL]))[0]
    return [t2 / c1, c1, C2_TOTAL, r3, C3_TOTAL]

def spread(values, tracking=True):
    # oscillator gain +-25 %, resistor and capacitor corners with rc from 0.81 to 1.21;
    # the pump current is a bias voltage over an rppd resistor, so it follows 1/r when tracking
    rows = []
    for kv_scale in (0.75, 1.0, 1.25):
        for r in (0.9, 1.0, 1.1):
            for c in (0.9, 1.0, 1.1):
                v = [values[0] * r, values[1] * c, values[2] * c, values[3] * r, values[4] * c]
                icp = ICP / r if tracking else ICP
                rows.append((kv_scale, r, c, figures(v, icp, KV * kv_scale)))
    return rows

def centred():
    # crossover that puts the geometric centre of the bandwidth spread on the window's centre
    target = np.sqrt(BW_LOW * BW_HIGH)
    low, high = 0.7e6, 1.4e6
    for _ in range(14):
        fc = np.sqrt(low * high)
        bw = [row[3]["bw"] for row in spread(design(fc))]
        if np.sqrt(min(bw) * max(bw)) > target:
            high = fc
        else:
            low = fc
    return fc

if __name__ == "__main__":
    values = design(centred())
    r1, c1, c2, r3, c3 = values
    nominal = figures(values)
    p = poles(*values)
    print(f"R1 {r1/1e3:.2f} kohm, C1 {c1*1e12:.2f} pF, C2 {c2*1e12:.2f} pF, R3 {r3/1e3:.2f} kohm, C3 {c3*1e12:.2f} pF, "
          f"total {(c1+c2+c3)*1e12:.1f} pF")
    print(f"zero {1/(2*np.pi*r1*c1)/1e3:.1f} kHz, poles {p[0]/1e6:.2f} and {p[1]/1e6:.1f} MHz "
          f"({p[0]/nominal['fc']:.1f} and {p[1]/nominal['fc']:.0f} times the crossover)")
    print(f"nominal: crossover {nominal['fc']/1e6:.3f} MHz, phase margin {nominal['pm']:.1f} deg, "
          f"closed-loop bandwidth {nominal['bw']/1e6:.3f} MHz, peaking {nominal['peak']:.2f} dB")
    for tracking in (True, False):
        rows = spread(values, tracking)
        low = min(rows, key=lambda x: x[3]["bw"])
        high = max(rows, key=lambda x: x[3]["bw"])
        peak = max(rows, key=lambda x: x[3]["peak"])
        label = "pump current follows 1/r" if tracking else "pump current fixed"
        print(f"{label}: bandwidth {low[3]['bw']/1e6:.3f} MHz (kv x{low[0]}, r x{low[1]}, c x{low[2]}) to "
              f"{high[3]['bw']/1e6:.3f} MHz (kv x{high[0]}, r x{high[1]}, c x{high[2]}), "
              f"peaking up to {peak[3]['peak']:.2f} dB (kv x{peak[0]}, r x{peak[1]}, c x{peak[2]})")
```

Its output:

```
R1 11.63 kohm, C1 85.80 pF, C2 0.60 pF, R3 4.75 kohm, C3 0.50 pF, total 86.9 pF
zero 159.6 kHz, poles 11.53 and 134.3 MHz (10.3 and 120 times the crossover)
nominal: crossover 1.117 MHz, phase margin 75.9 deg, closed-loop bandwidth 1.408 MHz, peaking 0.86 dB
pump current follows 1/r: bandwidth 1.058 MHz (kv x0.75, r x1.1, c x1.1) to 1.787 MHz (kv x1.25, r x1.1, c x1.1), peaking up to 1.26 dB (kv x0.75, r x0.9, c x0.9)
pump current fixed: bandwidth 0.970 MHz (kv x0.75, r x0.9, c x1.1) to 1.982 MHz (kv x1.25, r x1.1, c x1.1), peaking up to 1.36 dB (kv x0.75, r x0.9, c x0.9)
```
