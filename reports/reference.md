# Reference bench

Run: `jiload reference --fixed-set` on 2026-12-20, tree 4ca27bd, 4 workers, 72 transients, 8 runs from the cache, 301.7 worker-s of simulation, 170.9 s wall.

Each net is measured in ngspice as one stage of an infinite chain of its cell. The driver's input is the previous run's first sink waveform, shifted left by that run's delay and clipped to the rails, until two successive runs agree within 0.05 ps or 0.05%. The first run is a straight ramp at the fixed-point input slew of Jiload's estimate, at which every estimate below is computed.

## 1 Summary

The nets are given in the next table with the worst figure of each estimate, as its error against the reference.

| net | runs | reference tpHL / tpLH / mean to sink (ps) | worst, Jiload, project Liberty | worst, Jiload, kit Liberty | worst, OpenSTA report_dcalc |
|---|---|---|---|---|---|
| a21oi_1_met1_fo4 | 4 | 204.49 / 329.94 / 267.21 | sink slew, fall -17.67 ps (-10.25%) **past** | sink slew, rise -65.00 ps (-18.94%) **past** | sink slew, fall -17.67 ps (-10.25%) **past** |
| mux2_1_met1_fo4_positive | 3 | 430.48 / 306.85 / 368.67 | sink slew, rise -26.05 ps (-10.45%) **past** | sink slew, rise -87.52 ps (-35.11%) **past** | sink slew, rise -26.05 ps (-10.45%) **past** |
| mux2_1_met1_fo4_negative | 3 | 434.78 / 356.47 / 395.63 | sink slew, fall 9.15 ps (+7.51%) **past** | sink slew, rise -56.91 ps (-26.10%) **past** | sink slew, fall 9.15 ps (+7.51%) **past** |
| fa_1_met1_fo4_positive | 3/3 | 710.67 / 460.81 / 585.74 | sink slew, fall 7.31 ps (+3.51%) | sink slew, rise -57.27 ps (-15.64%) **past** | sink slew, fall 7.31 ps (+3.51%) |
| fa_1_met1_fo4_negative | 3 | 630.84 / 844.49 / 737.67 | sink slew, rise -41.22 ps (-10.02%) **past** | sink slew, rise -103.59 ps (-25.18%) **past** | sink slew, rise -41.22 ps (-10.02%) **past** |
| ebufn_2_met1_fo4 | 4 | 184.66 / 220.17 / 202.42 | sink slew, rise 54.48 ps (+35.68%) **past** | tpLH to sink 23.50 ps (+10.67%) **past** | sink slew, rise 54.48 ps (+35.68%) **past** |
| buf_8_met1_fo4 | 4 | 120.13 / 107.84 / 113.98 | tpLH to pin -2.21 ps (-2.05%) | sink slew, rise 9.89 ps (+18.67%) **past** | tpLH to pin -2.21 ps (-2.05%) |
| dfxtp_1_met1_fo4 | 3 | 379.24 / 399.05 / 389.15 | sink slew, fall 5.88 ps (+10.64%) **past** | sink slew, rise -21.04 ps (-16.01%) **past** | sink slew, fall 5.88 ps (+10.64%) **past** |
| buf_8_li1_fo7 | 4 | 146.03 / 147.77 / 146.90 | sink slew, fall 4.84 ps (+10.08%) **past** | sink slew, fall 7.51 ps (+15.63%) **past** | sink slew, fall 4.84 ps (+10.08%) **past** |

## 2 a21oi_1 A1 to Y (negative_unate), jiload_met1, fanout 4, 35.82 um

Fixed-point input slew (Jiload, project Liberty, 3 steps): fall 154.76 ps, rise 321.10 ps.

The chains are given in the next table, with the change of the delay to the sink and of the sink slew from the ramp run to the settled run.

| chain | side state | runs | change of delay | change of sink slew |
|---|---|---|---|---|
| rise+fall | A2=1, B1=0 | 4 | rise 10.059 ps, fall 10.201 ps | rise 4.544 ps, fall 20.887 ps |

Each estimate is judged against the reference by the stage limit, 5% or 2 ps, whichever is larger. A figure past it is marked **past**.

| figure (ps) | reference (ngspice chain) | Jiload, project Liberty | Jiload, kit Liberty | OpenSTA report_dcalc |
|---|---|---|---|---|
| tpHL to pin | 204.47 | 207.53 (+1.50%) | 185.78 (-9.14%) **past** | 207.53 (+1.50%) |
| tpLH to pin | 329.91 | 332.44 (+0.77%) | 300.71 (-8.85%) **past** | 332.44 (+0.77%) |
| mean to pin | 267.19 | 269.99 (+1.05%) | 243.25 (-8.96%) **past** | 269.99 (+1.05%) |
| tpHL to sink | 204.49 | 207.56 (+1.50%) | 185.81 (-9.13%) **past** | 207.56 (+1.50%) |
| tpLH to sink | 329.94 | 332.47 (+0.77%) | 300.73 (-8.85%) **past** | 332.47 (+0.77%) |
| mean to sink | 267.21 | 270.02 (+1.05%) | 243.27 (-8.96%) **past** | 270.02 (+1.05%) |
| sink slew, fall | 172.43 | 154.76 (-10.25%) **past** | 142.39 (-17.42%) **past** | 154.76 (-10.25%) **past** |
| sink slew, rise | 343.12 | 321.10 (-6.42%) **past** | 278.12 (-18.94%) **past** | 321.10 (-6.42%) **past** |

## 3 mux2_1 S to X (positive_unate), jiload_met1, fanout 4, 35.82 um

Fixed-point input slew (Jiload, project Liberty, 3 steps): fall 131.10 ps, rise 223.21 ps.

The chains are given in the next table, with the change of the delay to the sink and of the sink slew from the ramp run to the settled run.

| chain | side state | runs | change of delay | change of sink slew |
|---|---|---|---|---|
| rise+fall | A0=0, A1=1 | 3 | rise 16.177 ps, fall 0.755 ps | rise 1.050 ps, fall 0.295 ps |

Each estimate is judged against the reference by the stage limit, 5% or 2 ps, whichever is larger. A figure past it is marked **past**.

| figure (ps) | reference (ngspice chain) | Jiload, project Liberty | Jiload, kit Liberty | OpenSTA report_dcalc |
|---|---|---|---|---|
| tpHL to pin | 430.45 | 442.84 (+2.88%) | 411.67 (-4.36%) | 442.84 (+2.88%) |
| tpLH to pin | 306.81 | 310.25 (+1.12%) | 260.20 (-15.19%) **past** | 310.25 (+1.12%) |
| mean to pin | 368.63 | 376.54 (+2.15%) | 335.94 (-8.87%) **past** | 376.54 (+2.15%) |
| tpHL to sink | 430.48 | 442.88 (+2.88%) | 411.71 (-4.36%) | 442.88 (+2.88%) |
| tpLH to sink | 306.85 | 310.29 (+1.12%) | 260.24 (-15.19%) **past** | 310.29 (+1.12%) |
| mean to sink | 368.67 | 376.58 (+2.15%) | 335.97 (-8.87%) **past** | 376.58 (+2.15%) |
| sink slew, fall | 121.94 | 131.10 (+7.52%) **past** | 116.69 (-4.30%) | 131.10 (+7.52%) **past** |
| sink slew, rise | 249.25 | 223.21 (-10.45%) **past** | 161.73 (-35.11%) **past** | 223.21 (-10.45%) **past** |

## 4 mux2_1 S to X (negative_unate), jiload_met1, fanout 4, 35.82 um

Fixed-point input slew (Jiload, project Liberty, 2 steps): fall 131.12 ps, rise 222.81 ps.

The chains are given in the next table, with the change of the delay to the sink and of the sink slew from the ramp run to the settled run.

| chain | side state | runs | change of delay | change of sink slew |
|---|---|---|---|---|
| rise+fall | A0=1, A1=0 | 3 | rise -0.258 ps, fall 3.113 ps | rise 0.004 ps, fall -0.103 ps |

Each estimate is judged against the reference by the stage limit, 5% or 2 ps, whichever is larger. A figure past it is marked **past**.

| figure (ps) | reference (ngspice chain) | Jiload, project Liberty | Jiload, kit Liberty | OpenSTA report_dcalc |
|---|---|---|---|---|
| tpHL to pin | 434.75 | 443.09 (+1.92%) | 421.80 (-2.98%) | 443.09 (+1.92%) |
| tpLH to pin | 356.44 | 377.90 (+6.02%) **past** | 319.17 (-10.45%) **past** | 377.90 (+6.02%) **past** |
| mean to pin | 395.60 | 410.49 (+3.77%) | 370.49 (-6.35%) **past** | 410.49 (+3.77%) |
| tpHL to sink | 434.78 | 443.13 (+1.92%) | 421.83 (-2.98%) | 443.13 (+1.92%) |
| tpLH to sink | 356.47 | 377.94 (+6.02%) **past** | 319.21 (-10.45%) **past** | 377.94 (+6.02%) **past** |
| mean to sink | 395.63 | 410.53 (+3.77%) | 370.52 (-6.35%) **past** | 410.53 (+3.77%) |
| sink slew, fall | 121.97 | 131.12 (+7.51%) **past** | 117.66 (-3.54%) | 131.12 (+7.51%) **past** |
| sink slew, rise | 218.00 | 222.81 (+2.20%) | 161.10 (-26.10%) **past** | 222.81 (+2.20%) |

## 5 fa_1 A to SUM (positive_unate), jiload_met1, fanout 4, 35.82 um

Fixed-point input slew (Jiload, project Liberty, 3 steps): fall 215.74 ps, rise 372.40 ps.

The chains are given in the next table, with the change of the delay to the sink and of the sink slew from the ramp run to the settled run.

| chain | side state | runs | change of delay | change of sink slew |
|---|---|---|---|---|
| rise | B=1, CIN=1 | 3 | rise 1.775 ps | rise 0.528 ps |
| fall | B=0, CIN=0 | 3 | fall -1.966 ps | fall 0.003 ps |

Each estimate is judged against the reference by the stage limit, 5% or 2 ps, whichever is larger. A figure past it is marked **past**.

| figure (ps) | reference (ngspice chain) | Jiload, project Liberty | Jiload, kit Liberty | OpenSTA report_dcalc |
|---|---|---|---|---|
| tpHL to pin | 710.61 | 722.81 (+1.72%) | 673.64 (-5.20%) **past** | 722.81 (+1.72%) |
| tpLH to pin | 460.74 | 474.47 (+2.98%) | 413.56 (-10.24%) **past** | 474.47 (+2.98%) |
| mean to pin | 585.68 | 598.64 (+2.21%) | 543.60 (-7.18%) **past** | 598.64 (+2.21%) |
| tpHL to sink | 710.67 | 722.88 (+1.72%) | 673.70 (-5.20%) **past** | 722.88 (+1.72%) |
| tpLH to sink | 460.81 | 474.53 (+2.98%) | 413.62 (-10.24%) **past** | 474.53 (+2.98%) |
| mean to sink | 585.74 | 598.71 (+2.21%) | 543.66 (-7.18%) **past** | 598.71 (+2.21%) |
| sink slew, fall | 208.43 | 215.74 (+3.51%) | 198.71 (-4.67%) | 215.74 (+3.51%) |
| sink slew, rise | 366.17 | 372.40 (+1.70%) | 308.89 (-15.64%) **past** | 372.40 (+1.70%) |

## 6 fa_1 A to SUM (negative_unate), jiload_met1, fanout 4, 35.82 um

Fixed-point input slew (Jiload, project Liberty, 2 steps): fall 185.93 ps, rise 370.23 ps.

The chains are given in the next table, with the change of the delay to the sink and of the sink slew from the ramp run to the settled run.

| chain | side state | runs | change of delay | change of sink slew |
|---|---|---|---|---|
| rise+fall | B=0, CIN=1 | 3 | rise 3.114 ps, fall 14.168 ps | rise 0.007 ps, fall -0.189 ps |

Each estimate is judged against the reference by the stage limit, 5% or 2 ps, whichever is larger. A figure past it is marked **past**.

| figure (ps) | reference (ngspice chain) | Jiload, project Liberty | Jiload, kit Liberty | OpenSTA report_dcalc |
|---|---|---|---|---|
| tpHL to pin | 630.78 | 620.49 (-1.63%) | 588.02 (-6.78%) **past** | 620.49 (-1.63%) |
| tpLH to pin | 844.42 | 854.42 (+1.18%) | 766.94 (-9.18%) **past** | 854.42 (+1.18%) |
| mean to pin | 737.60 | 737.46 (-0.02%) | 677.48 (-8.15%) **past** | 737.46 (-0.02%) |
| tpHL to sink | 630.84 | 620.56 (-1.63%) | 588.08 (-6.78%) **past** | 620.56 (-1.63%) |
| tpLH to sink | 844.49 | 854.49 (+1.18%) | 767.00 (-9.18%) **past** | 854.49 (+1.18%) |
| mean to sink | 737.67 | 737.52 (-0.02%) | 677.54 (-8.15%) **past** | 737.52 (-0.02%) |
| sink slew, fall | 177.29 | 185.93 (+4.87%) | 171.92 (-3.03%) | 185.93 (+4.87%) |
| sink slew, rise | 411.45 | 370.23 (-10.02%) **past** | 307.86 (-25.18%) **past** | 370.23 (-10.02%) **past** |

## 7 ebufn_2 A to Z (positive_unate), jiload_met1, fanout 4, 35.82 um

Fixed-point input slew (Jiload, project Liberty, 3 steps): fall 78.89 ps, rise 207.19 ps.

The chains are given in the next table, with the change of the delay to the sink and of the sink slew from the ramp run to the settled run.

| chain | side state | runs | change of delay | change of sink slew |
|---|---|---|---|---|
| rise+fall | TE_B=0 | 4 | rise -8.609 ps, fall -0.174 ps | rise 0.282 ps, fall 0.468 ps |

Each estimate is judged against the reference by the stage limit, 5% or 2 ps, whichever is larger. A figure past it is marked **past**.

| figure (ps) | reference (ngspice chain) | Jiload, project Liberty | Jiload, kit Liberty | OpenSTA report_dcalc |
|---|---|---|---|---|
| tpHL to pin | 184.65 | 204.90 (+10.97%) **past** | 172.48 (-6.59%) **past** | 204.90 (+10.97%) **past** |
| tpLH to pin | 220.15 | 276.13 (+25.43%) **past** | 243.65 (+10.67%) **past** | 276.13 (+25.43%) **past** |
| mean to pin | 202.40 | 240.52 (+18.83%) **past** | 208.06 (+2.80%) | 240.51 (+18.83%) **past** |
| tpHL to sink | 184.66 | 204.93 (+10.97%) **past** | 172.50 (-6.59%) **past** | 204.93 (+10.97%) **past** |
| tpLH to sink | 220.17 | 276.15 (+25.42%) **past** | 243.67 (+10.67%) **past** | 276.15 (+25.42%) **past** |
| mean to sink | 202.42 | 240.54 (+18.83%) **past** | 208.08 (+2.80%) | 240.54 (+18.83%) **past** |
| sink slew, fall | 59.96 | 78.89 (+31.57%) **past** | 59.37 (-0.98%) | 78.89 (+31.57%) **past** |
| sink slew, rise | 152.70 | 207.19 (+35.68%) **past** | 158.56 (+3.83%) | 207.19 (+35.68%) **past** |

## 8 buf_8 A to X (positive_unate), jiload_met1, fanout 4, 35.82 um

Fixed-point input slew (Jiload, project Liberty, 3 steps): fall 34.18 ps, rise 53.78 ps.

The chains are given in the next table, with the change of the delay to the sink and of the sink slew from the ramp run to the settled run.

| chain | side state | runs | change of delay | change of sink slew |
|---|---|---|---|---|
| rise+fall | none | 4 | rise 5.944 ps, fall 2.602 ps | rise 0.474 ps, fall 0.234 ps |

Each estimate is judged against the reference by the stage limit, 5% or 2 ps, whichever is larger. A figure past it is marked **past**.

| figure (ps) | reference (ngspice chain) | Jiload, project Liberty | Jiload, kit Liberty | OpenSTA report_dcalc |
|---|---|---|---|---|
| tpHL to pin | 120.08 | 121.73 (+1.38%) | 126.12 (+5.03%) **past** | 121.73 (+1.38%) |
| tpLH to pin | 107.78 | 105.57 (-2.05%) | 116.97 (+8.52%) **past** | 105.57 (-2.05%) |
| mean to pin | 113.93 | 113.65 (-0.24%) | 121.54 (+6.68%) **past** | 113.65 (-0.24%) |
| tpHL to sink | 120.13 | 121.79 (+1.38%) | 126.18 (+5.03%) **past** | 121.79 (+1.38%) |
| tpLH to sink | 107.84 | 105.63 (-2.04%) | 117.03 (+8.53%) **past** | 105.63 (-2.04%) |
| mean to sink | 113.98 | 113.71 (-0.24%) | 121.60 (+6.69%) **past** | 113.71 (-0.24%) |
| sink slew, fall | 33.71 | 34.18 (+1.39%) | 36.66 (+8.76%) **past** | 34.18 (+1.39%) |
| sink slew, rise | 52.99 | 53.78 (+1.49%) | 62.88 (+18.67%) **past** | 53.78 (+1.49%) |

## 9 dfxtp_1 CLK to Q (non_unate), jiload_met1, fanout 4, 35.82 um

Fixed-point input slew (Jiload, project Liberty, 2 steps): rise 133.65 ps.

The chains are given in the next table, with the change of the delay to the sink and of the sink slew from the ramp run to the settled run.

| chain | side state | runs | change of delay | change of sink slew |
|---|---|---|---|---|
| rise+fall | D=0; D=1 | 3 | rise 9.249 ps, fall 8.490 ps | rise 0.001 ps, fall 0.002 ps |

Each estimate is judged against the reference by the stage limit, 5% or 2 ps, whichever is larger. A figure past it is marked **past**.

| figure (ps) | reference (ngspice chain) | Jiload, project Liberty | Jiload, kit Liberty | OpenSTA report_dcalc |
|---|---|---|---|---|
| tpHL to pin | 379.22 | 376.80 (-0.64%) | 351.90 (-7.20%) **past** | 376.80 (-0.64%) |
| tpLH to pin | 399.04 | 398.94 (-0.02%) | 382.98 (-4.02%) | 398.94 (-0.02%) |
| mean to pin | 389.13 | 387.87 (-0.32%) | 367.44 (-5.57%) **past** | 387.87 (-0.32%) |
| tpHL to sink | 379.24 | 376.82 (-0.64%) | 351.92 (-7.20%) **past** | 376.82 (-0.64%) |
| tpLH to sink | 399.05 | 398.96 (-0.02%) | 383.00 (-4.02%) | 398.96 (-0.02%) |
| mean to sink | 389.15 | 387.89 (-0.32%) | 367.46 (-5.57%) **past** | 387.89 (-0.32%) |
| sink slew, fall | 55.21 | 61.09 (+10.64%) **past** | 56.98 (+3.20%) | 61.09 (+10.64%) **past** |
| sink slew, rise | 131.43 | 133.65 (+1.69%) | 110.38 (-16.01%) **past** | 133.65 (+1.69%) |

## 10 buf_8 A to X (positive_unate), jiload_li1, fanout 7, 83.95 um

Fixed-point input slew (Jiload, project Liberty, 3 steps): fall 52.90 ps, rise 93.35 ps.

The chains are given in the next table, with the change of the delay to the sink and of the sink slew from the ramp run to the settled run.

| chain | side state | runs | change of delay | change of sink slew |
|---|---|---|---|---|
| rise+fall | none | 4 | rise 6.536 ps, fall 5.525 ps | rise 0.676 ps, fall 0.664 ps |

Each estimate is judged against the reference by the stage limit, 5% or 2 ps, whichever is larger. A figure past it is marked **past**.

| figure (ps) | reference (ngspice chain) | Jiload, project Liberty | Jiload, kit Liberty | OpenSTA report_dcalc |
|---|---|---|---|---|
| tpHL to pin | 140.02 | 142.66 (+1.88%) | 149.94 (+7.08%) **past** | 142.66 (+1.88%) |
| tpLH to pin | 140.80 | 142.56 (+1.25%) | 157.59 (+11.93%) **past** | 142.56 (+1.25%) |
| mean to pin | 140.41 | 142.61 (+1.56%) | 153.77 (+9.51%) **past** | 142.61 (+1.57%) |
| tpHL to sink | 146.03 | 150.08 (+2.77%) | 156.81 (+7.38%) **past** | 150.08 (+2.77%) |
| tpLH to sink | 147.77 | 150.06 (+1.55%) | 165.10 (+11.73%) **past** | 150.06 (+1.55%) |
| mean to sink | 146.90 | 150.07 (+2.16%) | 160.96 (+9.57%) **past** | 150.07 (+2.16%) |
| sink slew, fall | 48.05 | 52.90 (+10.08%) **past** | 55.56 (+15.63%) **past** | 52.90 (+10.08%) **past** |
| sink slew, rise | 94.23 | 93.35 (-0.93%) | 107.32 (+13.89%) **past** | 93.35 (-0.93%) |

## 11 Check against a chain of 7 stages

A chain of 7 identical stages, each stage's first sink driving the next, is simulated directly and measured at stage 5. It must agree with the emulated net within 1% or 0.5 ps, whichever is larger.

| chain | figure | emulated (ps) | direct (ps) | difference (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|
| a21oi_1_met1_fo4 rise+fall chain of 7 | tpHL | 204.488 | 204.593 | -0.105 | 2.046 | agrees |
| a21oi_1_met1_fo4 rise+fall chain of 7 | tpLH | 329.938 | 329.973 | -0.035 | 3.300 | agrees |
| a21oi_1_met1_fo4 rise+fall chain of 7 | mean | 267.213 | 267.283 | -0.070 | 2.673 | agrees |
| buf_8_li1_fo7 rise+fall chain of 7 | tpHL | 146.031 | 146.033 | -0.001 | 1.460 | agrees |
| buf_8_li1_fo7 rise+fall chain of 7 | tpLH | 147.773 | 147.776 | -0.004 | 1.478 | agrees |
| buf_8_li1_fo7 rise+fall chain of 7 | mean | 146.902 | 146.904 | -0.003 | 1.469 | agrees |

## 12 Time step

The settled run of each chain was run again at a tenth of its step. Every delay and slew must stay within 0.1% or 0.1 ps of it, whichever is larger.

| chain | step (ps) | worst share of the limit |
|---|---|---|
| a21oi_1_met1_fo4 rise+fall | 5.159 | 0.140 |
| mux2_1_met1_fo4_positive rise+fall | 4.370 | 0.310 |
| mux2_1_met1_fo4_negative rise+fall | 4.371 | 0.274 |
| fa_1_met1_fo4_positive rise | 7.191 | 0.140 |
| fa_1_met1_fo4_positive fall | 7.191 | 0.292 |
| fa_1_met1_fo4_negative rise+fall | 6.198 | 0.141 |
| ebufn_2_met1_fo4 rise+fall | 2.630 | 0.174 |
| buf_8_met1_fo4 rise+fall | 1.150 | 0.131 |
| dfxtp_1_met1_fo4 rise+fall | 2.036 | 0.289 |
| buf_8_li1_fo7 rise+fall | 1.763 | 0.190 |

