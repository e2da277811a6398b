# Delay calculator parity with OpenSTA

Run: `jiload parity` (make dcalc) on 2026-12-20, tree 95482ac-dirty, OpenSTA 3.1.0.

Jiload and OpenSTA computed the same nets. Each driver is one timing group of a cell driving a net of the wire-load table's fanouts (and twice its last) on each project group, with receivers of the same cell on the same pin, at the smallest, middle and largest input slew of the arc's own index. C2 and C1 are judged by their difference as a share of C1 + C2, every other figure as a share of itself. The bound is 3%.

- kit: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (576 drivers a group)
- jiload: build/lib/jiload__tt_025C_1v80.lib (576 drivers a group)

| Liberty | figure | compared | worst | median | misses | worst at | Jiload | OpenSTA |
|---|---|---|---|---|---|---|---|---|
| jiload | C2 | 3456 | 0.0000% | 0.0000% | 0 | jiload jiload_met2 n120 sky130_fd_sc_hd__ebufn_2 A->Z positive_unate combinational v->v slew 0.01 fanout 1 | 4.73996 fF | 4.73996 fF |
| jiload | Rpi | 3456 | 0.0000% | 0.0000% | 0 | jiload jiload_li1 n73 sky130_fd_sc_hd__buf_8 A->X positive_unate combinational ^->^ slew 0.01 fanout 2 | 253.021 ohm | 253.021 ohm |
| jiload | C1 | 3456 | 0.0000% | 0.0000% | 0 | jiload jiload_met2 n53 sky130_fd_sc_hd__a21oi_1 B1->Y negative_unate combinational v->^ slew 0.01 fanout 6 | 20.4292 fF | 20.4292 fF |
| jiload | Ceff | 3456 | 0.0007% | 0.0000% | 0 | jiload jiload_li1 n150 sky130_fd_sc_hd__ebufn_2 TE_B->Z negative_unate three_state_enable v->Z0 slew 0.01 fanout 7 | 41.2662 fF | 41.2659 fF |
| jiload | gate delay | 3456 | 0.0004% | 0.0000% | 0 | jiload jiload_li1 n150 sky130_fd_sc_hd__ebufn_2 TE_B->Z negative_unate three_state_enable v->Z0 slew 0.01 fanout 7 | 207.135 ps | 207.134 ps |
| jiload | graph delay | 3456 | 0.0005% | 0.0000% | 0 | jiload jiload_li1 n48 sky130_fd_sc_hd__a21oi_1 B1->Y negative_unate combinational fall slew 0.01 fanout 1 | 24.2728 ps | 24.273 ps |
| jiload | driver slew | 3456 | 0.0342% | 0.0000% | 0 | jiload jiload_li1 n539 sky130_fd_sc_hd__nand2_1 A->Y negative_unate combinational ^->v slew 0.282311 fanout 4 | 139.651 ps | 139.699 ps |
| jiload | wire delay | 18144 | 0.0079% | 0.0000% | 0 | jiload jiload_li1 n79 (longest li1 net) sky130_fd_sc_hd__buf_8 A->X positive_unate combinational fall slew 0.01 fanout 14 sink d79_s0 | 9.15653 ps | 9.15725 ps |
| jiload | sink slew | 18144 | 0.0421% | 0.0000% | 0 | jiload jiload_li1 n420 sky130_fd_sc_hd__inv_1 A->Y negative_unate combinational rise slew 0.282311 fanout 5 sink d420_s0 | 187.258 ps | 187.336 ps |
| kit | C2 | 3456 | 0.0000% | 0.0000% | 0 | kit jiload_met1 n511 (longest met1 net) sky130_fd_sc_hd__inv_1 A->Y negative_unate combinational ^->v slew 0.01 fanout 14 | -5.6798e-14 fF | 0 fF |
| kit | Rpi | 3456 | 0.0000% | 0.0000% | 0 | kit jiload_li1 n553 sky130_fd_sc_hd__nand2_1 B->Y negative_unate combinational ^->v slew 0.01 fanout 2 | 253.021 ohm | 253.021 ohm |
| kit | C1 | 3456 | 0.0000% | 0.0000% | 0 | kit jiload_li1 n72 sky130_fd_sc_hd__mux2_1 A0->X positive_unate combinational v->v slew 0.01 fanout 1 | 2.09685 fF | 2.09685 fF |
| kit | Ceff | 3456 | 0.0012% | 0.0000% | 0 | kit jiload_li1 n416 sky130_fd_sc_hd__ebufn_2 TE_B->Z negative_unate three_state_enable v->Z0 slew 0.122474 fanout 1 | 6.78653 fF | 6.78644 fF |
| kit | gate delay | 3456 | 0.0005% | 0.0000% | 0 | kit jiload_li1 n414 sky130_fd_sc_hd__ebufn_2 TE_B->Z negative_unate three_state_enable v->Z0 slew 0.01 fanout 7 | 179.537 ps | 179.536 ps |
| kit | graph delay | 3456 | 0.0006% | 0.0000% | 0 | kit jiload_li1 n472 sky130_fd_sc_hd__buf_8 A->X positive_unate combinational rise slew 5 fanout 1 | 45.7754 ps | 45.7756 ps |
| kit | driver slew | 3456 | 0.0289% | 0.0000% | 0 | kit jiload_li1 n204 sky130_fd_sc_hd__fa_1 B->COUT positive_unate combinational ^->^ slew 0.122474 fanout 5 | 343.095 ps | 343.194 ps |
| kit | wire delay | 18144 | 0.0078% | 0.0000% | 0 | kit jiload_li1 n574 sky130_fd_sc_hd__nand2_1 B->Y negative_unate combinational fall slew 1.5 fanout 7 sink d574_s0 | 2.95078 ps | 2.95101 ps |
| kit | sink slew | 18144 | 0.0016% | 0.0000% | 0 | kit jiload_li1 n408 sky130_fd_sc_hd__ebufn_2 TE_B->Z negative_unate three_state_enable fall slew 0.01 fanout 1 sink d408_s0 | 35.2202 ps | 35.2197 ps |
