* jiload unit test rc low-pass
* ---------------------------------------------------------------------------
* rc.sp  Ramped source into one resistor and capacitor
* ---------------------------------------------------------------------------
.param r=1k c=100f

* source
vin in 0 pwl(0 0 50p 0 150p 1.8)

* low-pass
r1 in out {r}
c1 out 0 {c}
.end
