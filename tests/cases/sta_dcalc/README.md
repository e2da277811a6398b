# Recorded OpenSTA logs

`kit_li1.txt` and `ps_ff_li1.txt` are the `sta.log` files that `jiload.sta.dcalc.run` wrote for the plans `KIT_PLAN` (the kit's Liberty under `jiload_li1`) and `PS_PLAN` (`jiload_ps_ff.lib` under its own `jiload_li1`) of `tests/test_sta_dcalc.py`, with OpenSTA 3.1.0. A test runs `PS_PLAN` again and compares the parsed figures with the recorded ones. `jiload_ps_ff.lib` is written by `tests/cases/dcalc/make_cases.py`.
