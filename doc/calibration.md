# Calibration and linearization

## 1 Design

Every part is trimmed and calibrated once on the tester, at 27 C and 3.3 V,
with the sensor at two known pressures: zero (x = 0) and full scale
(x = 0.75). Every conversion of the calibration has 1024 cycles. The host
then stores the trim codes and two counts, and turns each later count into
the sensor position x with the formula of its mode. The code is
`software/calibrate.py` (trim searches and procedures) and
`software/linearize.py` (formulas and the pressure error), which is all that
a customer's firmware needs.

Both modes share the Cc trim of section 2. LIN (section 3) then sets the
Cα trim so that the count is proportional to x, and the linear mode
(section 4) takes its gain from a count near full scale in place of the
fixed 1.2, which only holds where Cr has its typical value.

## 2 Cc trim

The Cc trim sets the zero count of the linear mode (LIN = 0) to 3 to 7 of
1024, so that drift never reaches the dead zone at 0. The zero count falls
by about 4.3 counts a code, so a binary search over the 64 codes finds the
first code whose count is 5 or less, and the count of that code and of the
code before it are compared. The nearer of the two to 5 is kept, and on a
tie the higher count, which lies further from the dead zone. The part fails
calibration when the two counts do not bracket 5 (a count that is not
monotonic in the code) or when the kept count lies outside 3 to 7. The
search takes at most 8 conversions. The zero count m0 of the kept code is
stored for the linear mode.

## 3 LIN mode

### 3.1 Procedure

The steps below follow the Cc trim. A LIN count rises by about 3.8 counts a
TRIMA code at full scale.

| Step | Sensor | Inputs | Action | Conversions |
|---|---|---|---|---|
| 1 | x = 0 | LIN = 1, TRIMA = 27 | read the first zero count m0′ | 1 |
| 2 | | | set the target 0.9 N + m0′/4 | |
| 3 | x = 0.75 | LIN = 1 | binary search of TRIMA for the count nearest the target | at most 10 |
| 4 | x = 0.75 | LIN = 1, chosen TRIMA | store that count as m_fs | |
| 5 | x = 0 | LIN = 1, chosen TRIMA | read the zero count again and store it as m0 | 1 |

TRIMA = 27 is the design's code for g Cα = α C0 at typical capacitors
(0.8 pF and 27 steps of 10 fF). The search of step 3 keeps the nearer of the
two codes about the target and, on a tie, the higher count. A target
outside the counts of codes 0 and 63 leaves the trim at the end code nearer
it, marked saturated, because the trim cannot reach it; the part is then
judged, and rejected, by its LIN error at that code, which the software
reports like any other. The part fails outright when m_fs is not above m0.

The target holds a quarter of the zero count because every fixed charge a
cycle (the zero residue δ = C0 − Cc and the first cycle's Ch step) converts
to counts through the reference of a decision, which grows as 1/(1 − x),
so its counts fall in proportion to 1 − x and are a quarter of m0 at full
scale. Aiming at 0.9 N + m0 instead would move Cα by about 40 fF to undo a
gain term and bend the transfer by 1.4 % of full scale at a zero count of
5. The LIN zero count is about four times the linear one less 2, because
Ch's 1.2 pC is two LIN references at x = 0.

### 3.2 Zero count read again

m0 depends on Cα, since the reference of a decision at x = 0 is
C0/g − Cα. One TRIMA step moves m0 by about 1.7 % (0.3 count at m0 = 18).
Where the chosen code lies far from 27, as at the cap corners, the first
zero count is off by a count or more, and that error moves every reading
near zero by the same count while the full-scale point holds. Step 5
therefore reads m0 again with the chosen code, which costs one conversion.
The model bench prints the pressure error both ways (section 6), and a
customer should use the second reading.

### 3.3 Formula

The host computes

    x = 0.75 · (m − m0) / (m_fs − m0)

The zero residue δ enters the count as a pure gain term,
m − m0 = g N x (1 − δ/(C0 (1 − α))), which the full-scale point removes.
A residue of Cα after the trim shifts α and bends the transfer slightly,
about 0.35 % of full scale for 10 fF.

## 4 Linear mode, two points

The Cc trim of section 2 gives m0. The sensor is then set to the
calibration point x_cal, full scale where possible, and the count m_cal is
read with OVR. The host computes

    r   = r_cal · (m − m0) / (m_cal − m0)        r_cal = x_cal (1 − α) / (1 − x_cal)
    x   = r / (1 − α + r)

with r_cal = 1.08 at x_cal = 0.75. A calibration point whose conversion
sets OVR fails, and a lower point must be used. At cap bcs the 1024-cycle
count is over range above about x = 0.749, so full scale cannot be the
calibration point there. The model bench then takes the highest point of
its sweep below the onset of over range (steps of 0.0025), and the input
range of such a part ends at that point.

## 5 Stored values

The host stores the values below for each part.

| Value | Mode | Range | Source |
|---|---|---|---|
| TRIM | both | 0 to 63 | section 2 |
| m0 (linear) | linear | 3 to 7 | section 2 |
| m_cal, x_cal | linear | 0 to 1022, x_cal up to 0.75 | section 4 |
| TRIMA | LIN | 0 to 63 | section 3.1, step 3 |
| m0 (LIN) | LIN | 0 to 1023 | section 3.1, step 5 |
| m_fs | LIN | 0 to 1023 | section 3.1, step 4 |

## 6 Errors after calibration

The figures below were printed by the model bench (`signoff sim
signoff/cdc.toml model --corner C`, commit f8da169, extracted integrator),
which calibrates the model of each corner with the procedures above at the
corner's own supply and temperature and then converts 125 points from
x = 0 to 0.75 in each mode. The error is the largest abs(x_est − x) in
percent of full scale, quantization included. The fixed gain of 1.2 is
given for comparison.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| TRIM, linear m0 | 35, 6 | 18, 7 | 19, 4 | 55, 7 |
| x_cal, m_cal | 0.75, 927 | 0.75, 845 | 0.75, 842 | 0.7475, 1016 |
| linear mode, fixed gain (%FS) | 0.200 | 3.255 | 3.100 | 3.487 |
| linear mode, two points (%FS) | 0.207 | 0.259 | 0.186 | 0.153 |
| TRIMA | 25 | 16 | 16 | 35 |
| LIN m0′, m0, m_fs | 24, 23, 929 | 38, 30, 930 | 19, 15, 926 | 21, 24, 926 |
| LIN, m0 read again (%FS) | 0.103 | 0.111 | 0.074 | 0.201 |
| LIN, first m0 kept (%FS) | 0.142 | 0.897 | 0.460 | 0.331 |

Reading m0 again lowers the LIN error at every corner, most at ss_hot,
where TRIMA moved 11 codes from the design's 27 and the first zero count
was 8 counts high. At ff_cold the linear mode's range ends at x = 0.7475.

## 7 Software

The functions below carry the procedures and formulas.

| Function | Module | Purpose |
|---|---|---|
| zero_trim | calibrate | Cc trim search of section 2 |
| calibrate_lin | calibrate | steps 1 to 5 of section 3.1 |
| alpha_search, lin_target | calibrate | step 3 and its target; alpha_search marks a trim saturated at an end code, alpha_trim fails there |
| two_point | calibrate | checks of the linear mode's calibration point |
| lin_position | linearize | x of a LIN count |
| two_point_ratio, position | linearize | x of a linear count with two points |
| pressure_error_lin, pressure_error_two_point | linearize | pressure errors of a sweep |
