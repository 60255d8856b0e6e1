* azumo_core: the analog top of Azumo, every analog block wired
*
* Ports: vdd vss s d vref clk_cal en th14..th0 above clk_out
*   s, d     resonator sense and drive ports
*   vref     0.8 V reference from the clock generator (the detector's target is set from it)
*   clk_cal  1 MHz calibration clock (a logic level), clocks the comparator
*   en       active high enable; th14..th0 the gain lines from rtl/azumo_cal.sv
*   above    comparator decision (drive amplitude above target), a kit buffer's output
*   clk_out  the rail-to-rail clock
* The leaf blocks are in their own files (cells/azumo_{bias,amp,det,cmp,sq}.spice); signoff
* supplies them to a bench, and a plain ngspice deck includes them beside this file. This
* file holds wiring only, so that a drawn azumo_amp replaces its schematic here unchanged.

.subckt azumo_core vdd vss s d vref clk_cal en th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 above clk_out
Xbias vdd vss en vref vbn vbp azumo_bias
Xamp vdd vss s d th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 vbn vbp en azumo_amp
Xdet vdd vss d vref pk ref en azumo_det
Xcmp vdd vss pk ref clk_cal above azumo_cmp
Xsq vdd vss d clk_out en azumo_sq
* Estimated wire loads: the drive node runs to the detector and the squarer (about 100 um),
* the bias lines run along the chain (about 200 um).
XCWd d vss cparasitic c=10f
XCWn vbn vss cparasitic c=20f
XCWp vbp vss cparasitic c=20f
* The 15 gain lines run from the logic to both degeneration arrays (about 200 um each).
XCWt14 th14 vss cparasitic c=20f
XCWt13 th13 vss cparasitic c=20f
XCWt12 th12 vss cparasitic c=20f
XCWt11 th11 vss cparasitic c=20f
XCWt10 th10 vss cparasitic c=20f
XCWt9 th9 vss cparasitic c=20f
XCWt8 th8 vss cparasitic c=20f
XCWt7 th7 vss cparasitic c=20f
XCWt6 th6 vss cparasitic c=20f
XCWt5 th5 vss cparasitic c=20f
XCWt4 th4 vss cparasitic c=20f
XCWt3 th3 vss cparasitic c=20f
XCWt2 th2 vss cparasitic c=20f
XCWt1 th1 vss cparasitic c=20f
XCWt0 th0 vss cparasitic c=20f
.ends azumo_core
