* azumo_cmp: clocked StrongARM comparator with an SR latch and a kit output buffer
*
* Ports: vdd vss inp inn clk above
*   inp, inn  detector pk and ref (0.45 to 0.65 V; 10 pF each in azumo_det)
*   clk       calibration clock (1 MHz, kit-cell edges): precharge while low, decide on the
*             rising edge
*   above     1 when inp > inn, held by the SR latch until the next decision, kit buffer
* NMOS input pair and tail: the inputs sit near 0.5 V, where an NMOS pair keeps
* VGS - Vth of 0.1 to 0.2 V at every corner with the tail on (a PMOS pair would sit near
* its threshold at 1.08 V).
* Offset: input pair WL = 24 um2, 3.9 mV*um / sqrt(24 um2) = 0.8 mV sigma; the latch pairs
* (WL = 4 um2) add less, divided by the gain of the integration phase. Ten mismatch samples
* at tt (bench/cmpoff.spice, bisection; signoff run, row cmp_offset): sigma 1.24 mV, inside
* 1.7 mV; mismatch at slow_cold and fast_hot is not in the sign-off run.
* Current: charge only (the four precharged nodes, the gates and the kit cells).
* Simulated (tt / slow_cold / fast_hot), inputs at 0.5 V:
*   bench/cmp.spice, no wrong decision at +-1 mV (8 of 8), decision 2.8 / 3.6 /
*   2.6 ns from the clock edge to `above` at 1 mV overdrive (50 ns allowed), mean supply
*   current 0.42 / 0.27 / 0.71 uA at 1 MHz (5 uA budget)
*   bench/cmpoff.spice, offset without mismatch 0.01 mV at each corner

.subckt azumo_cmp vdd vss inp inn clk above

* tail: 1u/1u, about 60 uA at VGS = vdd: a slow common-mode fall of x1, x2, o1, o2 leaves the
* integration phase time to build the difference (a 4u/0.13u tail gave a deep common-mode dip)
XM0 t clk vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* input pair: 96 um2 each for the offset (0.40 mV sigma a device by Pelgrom, 0.56 mV for the
* pair). At L = 2u the tail's 60 uA leaves the pair near weak inversion, so the integration
* phase has gain to spare over the latch's own offset.
XM1 x1 inp t vss sg13_lv_nmos w=48u l=2u ng=8 ad=12.72p as=13.62p pd=52.24u ps=64.54u
XM2 x2 inn t vss sg13_lv_nmos w=48u l=2u ng=8 ad=12.72p as=13.62p pd=52.24u ps=64.54u
* latch NMOS and PMOS, 8 um2 each
XM3 o1 o2 x1 vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XM4 o2 o1 x2 vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XM5 o1 o2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XM6 o2 o1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
* precharge to vdd while clk is low: 1u/0.13u PMOS, each node within 20 ns
XS1 o1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2 o2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS4 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Kit buffers isolate o1, o2 from the SR latch: a NAND input's capacitance follows the latch's
* state (Miller through the stack), which loaded the side of the last decision more and gave
* a hysteresis above 1 mV; a buffer input is loaded alike on both sides at every decision.
XBA1 b1 o1 vdd vss sg13g2_buf_1
XBA2 b2 o2 vdd vss sg13g2_buf_1
* SR latch of kit NAND cells: b1, b2 idle high (hold); inp > inn pulls o1 low: q = 1.
* When both dip low together the latch resolves to the side that stays low.
XN1 q b1 qb vdd vss sg13g2_nand2_1
XN2 qb b2 q vdd vss sg13g2_nand2_1
XB above q vdd vss sg13g2_buf_1

.ends azumo_cmp
