# Reference cases

`record.py` writes the four JSON files from a tree that `make lib` has built, and was last run at tree 52f64f9 with ngspice 45. The project wrote `buf_8_ports.spice` for the deck tests.

| file | contents |
|---|---|
| `states.json` | a copy of `build/lib/states.json`, the winning side state of each arc and edge |
| `wireload.json` | a copy of `build/wireload/wireload.json` |
| `a21oi_1_met1_fo4_ramp.json` | the windows and the first sink's edges (figures and samples) of the ramp run of a21oi_1 A1 to Y at fanout 4 on `jiload_met1` |
| `a21oi_1_met1_fo4_net.json` | the JSON that `jiload reference a21oi_1 jiload_met1 4` wrote, whose runs the tests check by hand |
| `buf_8_ports.spice` | the port line of buf_8 as Magic writes it |
