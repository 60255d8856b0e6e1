# Calibration on transistors

`make calrun` runs the whole circuit on transistors at tt: the resonator, azumo_core with the
chain from its extracted layout, and the logic through d_cosim, built with a blanking and a step
period of 32 clocks instead of 512 and 256 (`make vl_calrun`), so that a calibration fits into a
360 us run. The resonator starts at 150 mV at D (kick 19.9 uA), so the blanking covers the
growth. The maximum step is T/100. The same command then runs bench calmodel, which is bench
cal's model and detector with the same logic, start and length.

The transistors' run (bench calrun, tt, 116.7 CPU-minutes on a loaded machine) moves the code
as below. A first run of 300 us (83.6 CPU-minutes) gave the same sequence and readings and
ended 7.5 us before lock. Each figure is read over the last 5 us of its code.

| from (us) | code | D (mV) | pk - ref (mV) | above (%) |
|---|---|---|---|---|
| 0 | 15 | 233.9 | 20.65 | 100 |
| 83.5 | 14 | 226.7 | 17.48 | 100 |
| 115.5 | 13 | 217.8 | 13.24 | 100 |
| 147.5 | 12 | 207.9 | 8.14 | 100 |
| 179.5 | 11 | 197.1 | 2.14 | 100 |
| 211.5 | 10 | 185.1 | -4.86 | 0 |
| 243.5 | 11 | 193.8 | 0.04 | 40 |
| 275.5 | 12 | 205.9 | 6.91 | 100 |

It locks at 307.5 us on code 12 with 205.4 mV at D, which drifts by 0.14 mV to the end of the
run. The trip that the detector and the clocked comparator show on this wave is 193.7 mV.

The model (bench calmodel, tt, nominal) steps 15, 14, 13, 12, 11 at 85, 117, 149 and 181 us,
finds code 11 at 194.8 mV under its 199.4 mV trip, goes back to 12, and locks at 245 us on
code 12 with 202.7 mV.

Both freeze code 12 within 3 mV. They part at code 11, which the transistors still hold above
their trip and the model does not, so the transistors step once more, to 10, and need two
SETTLEs to return. This is because the model's trip is 5.7 mV higher. Bench cal takes the trip
from the output stage's wave alone, fed to the detector through 100 ohm, and uses the
comparator's offset from its own bisection. The chain's own wave on the same detector trips at
195.6 mV (bench triplim at tt, `make cross`), so the wave accounts for about 4 mV. The clocked
comparator's kickback onto the hold node takes off about 2 mV more (0.5 to 1.4 mV of pk, from
the header of cells/azumo_det.spice). Both make the model's frozen amplitude high by about
one step near the crossing, which is inside the 160 to 240 mV row.

The amplitude relaxes after each step with a time constant of 24.5 us at code 15 and 33.5 us at
code 10, longer than the 20 us that the timing budget takes near the crossing, so a 32-clock
period decides on an amplitude that is still moving. Code 11 settles only about 1 mV above the
transistors' trip, and with the product's 256-clock period the run would likely freeze there,
near 195 mV; that was not run. At T/100 the amplitude reads 0.04 to 0.06% low against T/300
(10 us runs at tt). Only tt was run, with the short periods, without mismatch and without
comparator noise.

Bench cal's trip has since been taken from the chain's own wave with the clocked comparator in
its secant runs. On the same first output stage and at tt without mismatch it reads 198.3 mV
(bench calmodel), 4.6 mV above the transistors' 193.7 mV, against the 2 mV aimed at. The
comparator's kickback onto the hold node builds up over many decisions and settles slowly
(doc/notes.md), which a 14 us secant run does not reach. The transistor run has not been
repeated on the folded output stage; both gaps are listed on signoff/pending (calrun_trip).
