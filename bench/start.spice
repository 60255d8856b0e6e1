* start: start-up of every self-biased and AC-coupled node from a supply ramp (no motion)
*
* The supply ramps from 0 to vdd in 10 us, en rises with it through a kit buffer, the
* calibration clock runs from 20 us; the resonator is in place at rest (no charge pulse). After
* 500 us, scripts/measure.py takes the last time that each listed node was more than 2 mV from
* its final value: settle_us is the latest of them (row: <= 200 us). The nodes: both bias
* lines, the stages' outputs, the output stage's main gate and its replica gate, the detector's
* hold and reference, the squarer's input. gate_err_mv is the main gate less the replica gate
* at the end (R8: within 5 mV).
