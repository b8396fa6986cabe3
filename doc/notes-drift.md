# Temperature drift after calibration

The controller calibrates once (band search at vmid, then the pump trim) and then leaves the band and
the pump code alone while the loop holds lock. The die temperature can move after that. We measure how
far it can move before the locked vtune leaves its window, in both modes, calibrated at each end and in
the middle of the temperature range.

## Budget

The plan's figures, written down before the bench:

| item | budget |
|---|---|
| lock point after calibration | within half a band step plus one count of vmid (67 MHz, 0.10 V), 0.47-0.68 V |
| room for drift after calibration | 40 MHz each side of vmid in every band's span, about 0.17 V of vtune each side |
| vtune window | 0.35-0.80 V (vlo to vhi, where the gain is characterised); the pump's compliance is 0.30-0.85 V at 1.14 V |
| loop after drift | the bandwidth (3-5 MHz) and margin (at least 55 deg) rows still met at the calibrated code |

## Method

- The oscillator bench's tuning runs (benches/vco.py, every band, 12 vtune points from 0.30 to 0.85 V),
  the varactors' load on vtune, the pump's current at every code and the filter's values are run at
  -40, 27 and 125 C, typical process and 1.2 V, on the drawn core's extracted netlist
  (build/extracted/vco_core_merged.spice from `make layout`).
- At each of the three temperatures the model calibrates as the controller does
  (model/trim.operating_point: binary band search at vmid with its neighbour window, trim from the two
  counts at 0.45 and 0.70 V).
- Band and code are then held. Every tuning point, the pump table, the filter and the varactor load are
  interpolated in temperature by the parabola through the three measured temperatures, on a 0.5 C grid
  from -40 to 125 C. At each step the lock vtune is solved on the held band, and the loop's bandwidth
  and margin are computed with the held code's current at that temperature.
- The figure is the unbroken span of temperature around the calibration temperature over which vtune
  stays inside 0.35-0.80 V. We also give the span inside the pump's compliance (0.30-0.85 V, where lock
  is lost outright) and the span over which the bandwidth and margin rows hold.
- The loop takes the PFD and pump transfer at the trim's typical ratio (1.07 of Icp). The transfer,
  the lock detector and the bias levels were not rerun at -40 and 125 C, and neither were other
  process or supply corners.

## Results

Measured with `make drift` (`NESKO_JOBS=2 python3 -m benches.drift --plot doc/plots/drift.png`) on
1cde525, 2026-12-21, 2540 s wall time. The circuits are those of 3d218d2. The figures below are from
`python3 -m benches.drift --again` on 7e9c0e3, which reuses that measured record.

The lock bands' frequency at vmid falls with temperature, and faster when hot:

| band | -40 C (MHz) | 27 C (MHz) | 125 C (MHz) | -40 to 125 C |
|---|---|---|---|---|
| 2 (N = 31) | 6223.5 | 6207.7 | 6175.4 | -48.1 MHz |
| 5 (N = 30, calibrated hot) | 6050.2 | 6034.7 | 6003.3 | -46.9 MHz |
| 6 (N = 30) | 6004.9 | 5989.7 | 5958.6 | -46.3 MHz |

That is -0.23 MHz/K from -40 to 27 C and -0.33 MHz/K from 27 to 125 C. The local gain of band 2 at
lock falls from 675 to 573 MHz/V over the range.

| mode | calibrated at | band | code | vtune at calibration (V) | vtune at -40 / 125 C (V) | nearest approach to 0.35 or 0.80 V | bandwidth (MHz) | smallest margin (deg) | lock holds |
|---|---|---|---|---|---|---|---|---|---|
| N = 30 | -40 C | 6 | 12 | 0.583 | 0.583 / 0.489 | 0.140 V | 3.43-4.04 | 60.3 | -40 to 125 C |
| N = 30 | 27 C | 6 | 15 | 0.557 | 0.583 / 0.489 | 0.140 V | 3.73-4.40 | 60.0 | -40 to 125 C |
| N = 30 | 125 C | 5 | 15 | 0.581 | 0.657 / 0.581 | 0.143 V | 3.87-4.27 | 60.1 | -40 to 125 C |
| N = 31 | -40 C | 2 | 10 | 0.610 | 0.610 / 0.532 | 0.182 V | 3.64-4.19 | 60.2 | -40 to 125 C |
| N = 31 | 27 C | 2 | 10 | 0.587 | 0.610 / 0.532 | 0.182 V | 3.64-4.19 | 60.2 | -40 to 125 C |
| N = 31 | 125 C | 2 | 12 | 0.532 | 0.610 / 0.532 | 0.182 V | 3.86-4.45 | 59.9 | -40 to 125 C |

In every case vtune stays inside 0.35-0.80 V, inside the pump's compliance, and the bandwidth and margin
rows hold from -40 to 125 C. The whole range moves vtune by 0.08-0.09 V, about half the room the plan
left each side. The bands and codes calibrated at 27 C are those of run F's blocks bench at tt
(band 6 and 2, code 15 and 10, vtune 0.557 and 0.587 V).

doc/plots/drift.png shows the lock vtune against temperature for each calibration.

## For the datasheet

Calibrated at any temperature from -40 to 125 °C, the loop holds lock in both modes over the whole
-40 to 125 °C range without recalibration (model on the extracted core's tuning curves at -40, 27 and
125 °C, typical process, 1.2 V). The lock bands' frequency at vmid falls by 46-48 MHz from -40 to
125 °C, which moves the lock vtune by 0.08-0.09 V and leaves it at least 0.14 V inside the 0.35-0.80 V
window. At the calibrated pump code the loop's bandwidth stays within 3.4-4.5 MHz and its phase margin
at or above 59.9°. Slow and fast process and the supply's ends were not run for this figure.
