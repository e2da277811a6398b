# Bench case

`small.v`, `bench_cells.lib`, `bench_project.lib` and `nets.csv` are written by the project for the tests of `jiload dcalcbench`, with made-up figures. `sta_count.txt` is the log of the bench's counting run of OpenSTA 3.1.0 (the `delay_calc` debug trace at level 3) on `small.v` with the two libraries, recorded once and read back by `tests/test_dcalc_bench.py`.
