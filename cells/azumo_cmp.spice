* azumo_cmp: clocked StrongARM comparator with an SR latch and a kit output buffer
*
* Ports: vdd vss inp inn clk above
*   inp, inn  detector pk and ref (0.45 to 0.65 V; 10 pF each in azumo_det)
*   clk       calibration clock (1 MHz, kit-cell edges): precharge while low, decide about
*             0.6 ns after the rising edge (kit delay cell)
*   above     1 when inp > inn, held by the SR latch until the next decision, kit buffer
* NMOS input pair and tail: the inputs sit near 0.5 V, where an NMOS pair keeps
* VGS - Vth of 0.1 to 0.2 V at every corner with the tail on (a PMOS pair would sit near
* its threshold at 1.08 V).
* Offset: input pair WL = 96 um2, 3.9 mV*um / sqrt(96 um2) = 0.40 mV sigma a device, 0.56 mV
* for the pair; the latch pairs (8 um2) add less, divided by the gain of the integration
* phase. Ten mismatch samples (bench/cmpoff.spice, bisection): sigma 0.60 / 0.60 / 0.60 mV at
* tt / slow_cold / fast_hot.
* Kickback: the gates are sampled (below), so at the sine trip pk stands 0.5 / 0.7 / 1.4 mV
* above ref at the decision instant, against 10.5 mV at tt with the pair straight on pk and ref
* (scratch runs of azumo_det and azumo_cmp, not kept).
* Current: charge only (the precharged nodes, the gates, the sampling caps and the kit cells).
* Simulated (tt / slow_cold / fast_hot), inputs at 0.5 V:
*   bench/cmp.spice, no wrong decision at +-1 mV (8 of 8), decision 5.3 / 6.2 / 6.2 ns from
*   the clock edge to `above` at 1 mV overdrive (50 ns allowed), mean supply current
*   0.94 / 0.67 / 1.50 uA at 1 MHz (5 uA budget)
*   bench/cmpoff.spice, offset without mismatch 0.01 mV at each corner

.subckt azumo_cmp vdd vss inp inn clk above

* ---- input sampling ----
* The pair draws about 0.3 pC of channel charge from each gate when it turns on and gives it
* back at precharge. Straight onto the detector's hold nodes that charge moved pk 10 mV above
* ref at the decision, because pk recovers from an upward kick only through its 150 nA sink.
* So the gates are sampled onto their own 2 pF and let go while either clock phase is high:
* the switches open before the delayed clock starts the decision and close after the
* precharge has given the charge back.
XDL clkd clk vdd vss sg13g2_dlygate4sd3_1
XNS smp clk clkd vdd vss sg13g2_nor2_1
XIS smpb smp vdd vss sg13g2_inv_1
* transmission gates: at ss, 1.08 V and -40 C neither device alone is far above threshold at
* 0.5 V, and the 2 pF must settle within the 0.44 us that the offset bench leaves
XSP inp smp gp vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XSPP inp smpb gp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XSN inn smp gn vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XSNP inn smpb gn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XCP gp vss cap_cmim w=36u l=36u
XCN gn vss cap_cmim w=36u l=36u

* tail: 1u/1u, about 60 uA at VGS = vdd: a slow common-mode fall of x1, x2, o1, o2 leaves the
* integration phase time to build the difference (a 4u/0.13u tail gave a deep common-mode dip)
XM0 t clkd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* input pair: 96 um2 each for the offset. The tail limits the pair to about 30 uA each at the
* start of the decision, 0.6 uA/um, where gm/ID is about 17 at L = 2u (tables tt). A first cut
* at 24 um2 read sigma 1.24 mV.
XM1 x1 gp t vss sg13_lv_nmos w=48u l=2u ng=8 ad=12.72p as=13.62p pd=52.24u ps=64.54u
XM2 x2 gn t vss sg13_lv_nmos w=48u l=2u ng=8 ad=12.72p as=13.62p pd=52.24u ps=64.54u
* latch NMOS and PMOS, 8 um2 each
XM3 o1 o2 x1 vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XM4 o2 o1 x2 vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XM5 o1 o2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
XM6 o2 o1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.12p as=2.72p pd=9.06u ps=17.36u
* precharge to vdd while clk is low: 1u/0.13u PMOS, each node within 20 ns
XS1 o1 clkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2 o2 clkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3 x1 clkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS4 x2 clkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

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
