* access timing: clock buffer, request flops, wordline, precharge, write and sense enables
.subckt timing clk ce we busy cal_req fire_r fire_w start_rd start_wr clk_buf clk_din pre_b wlen wr_en sae rbl rblb vref vdd_array vdd vss

* clock buffer
* Sized for the about 40 fF that clk_buf still carries (six flops, the din
* clock gate, the start chain, two enable stacks and wire), since the din
* flops are clocked through the gate.
xcb0 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the 3.0 um output pair
xcb1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width
xcb2 clk_buf clkn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 40 fF, edges near 80 ps at tt
xcb3 clk_buf clkn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width

* request select: calibration owns ce and blocks we while busy (minimum devices)
xbs0 busyn busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbs1 busyn busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsc0 ce_dn busy sc0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsc1 sc0 cal_req vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsc2 ce_dn busyn sc1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsc3 sc1 ce vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsc4 sc2 busy vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsc5 sc2 cal_req vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsc6 ce_dn busyn sc2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsc7 ce_dn ce sc2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsc8 ce_d ce_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc9 ce_d ce_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw0 we_dn we sw0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsw1 sw0 busyn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsw2 we_dn we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw3 we_dn busyn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw4 we_d we_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw5 we_d we_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* access and write request flops
xfce clk_buf ce_d ce_q ce_qn vdd vss dff
xfwe clk_buf we_d we_q we_qn vdd vss dff

* din clock gate
* we_d passes a latch while clk_buf is low and is held while it is high, so
* clk_din pulses only in write cycles and never glitches. The din flops then
* stay still through reads and calibration.
xgc0 gcb clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two latch gates
xgc1 gcb clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width
xgl0 we_d gcb gl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ input gate, open while clk_buf is low
xgl1 we_d clk_buf gl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xgl0
xgl2 glb gl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xgl3 glb gl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width
xgl4 glk glb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper 0.30 long, so the input gate overrides it
xgl5 glk glb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, as xgl4
xgl6 glk clk_buf gl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, closed while clk_buf is high
xgl7 glk gcb gl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xgl6
xga0 gan clk_buf ga0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ stacked pair for the 3.0 um output inverter, kept small because clk_buf swings it every cycle
xga1 ga0 gl vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as xga0
xga2 gan clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as xga0
xga3 gan gl vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as xga2
xgd0 clk_din gan vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 flop clocks, about 40 fF with wire
xgd1 clk_din gan vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for equal edges

* read and write qualifiers
xrd0 rdn ce_q rd0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrd1 rd0 we_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrd2 rdn ce_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrd3 rdn we_qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrd4 rd rdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd5 rd rdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwr0 wrn ce_q wr0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xwr1 wr0 we_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xwr2 wrn ce_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwr3 wrn we_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwr4 wr wrn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwr5 wr wrn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* early start, two inverters after the clock
xs00 st0n clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs01 st0n clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs02 start0 st0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs03 start0 st0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wordline start, 0.50 long inverters that track the address flops and predecoders
xs10 st1 start0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs11 st1 start0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs12 st2 st1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs13 st2 st1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs14 st3 st2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs15 st3 st2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs16 st4 st3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs17 st4 st3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs18 st5 st4 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short and wide, a sharp edge into the three start gates
xs19 st5 st4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs18
xs20 start st5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs21 start st5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* access start and delay line starts, the same st5 edge gated by the access kind
* The read line's NOR and the access start's NOR are of one size on st5, so
* the read line and wlen leave from one edge. Their 4.0 series pfets drive the
* line's stack gates. The write timer's NOR is a quarter of that size, because
* its start loads one minimum inverter and the write window has margin.
xsr0 start_rd st5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ series pair of the NOR, pulls start_rd down at the cycle end
xsr1 start_rd rdn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as xsr0
xsr2 sr0 rdn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.0 series pfets raise the read line's eight pull-down gates in about 60 ps
xsr3 start_rd st5 sr0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsr2
xsa6 start_nor st5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ nfets only reset start_nor, so small
xsa7 start_nor ce_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as xsa6
xsa8 sa2 ce_qn vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsr2, so start_nor leaves st5 with the line starts
xsa9 start_nor st5 sa2 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsa8

* access start, two inverters after its NOR
* They stand for the read line's heavier start and the inverter that turns
* fire_r into fire_rb, so wlen rises as late after st5 as it falls after the
* line's output, and the wordline pulse is the line's own delay.
xsa10 start_accb start_nor vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ first of the two inverters that stand for the line's start load and the fire_rb inverter
xsa11 start_accb start_nor vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ twice the nfet width
xsa12 start_acc start_accb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the wlenn NAND's 3.0 nfet and 1.0 pfet
xsa13 start_acc start_accb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet width
xsw6 start_wr st5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the write timer's start is one minimum inverter
xsw7 start_wr wrn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsw6
xsw8 sw2 wrn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair for that one inverter, a quarter of the read start's so st5 and wrn carry less
xsw9 start_wr st5 sw2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsw8

* sense hold-off: the read wordline, ended by fire_r, is below a tenth of the
* supply before sae rises, so the amplifiers decide on a frozen differential
xfs2 fire_rs fire_rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.50 long, holds sae off until the far wordline is below a tenth of the supply
xfs3 fire_rs fire_rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfs2

* sense pulse width
* Four 0.60 long inverters after fire_rb keep sae high at least 0.5 ns at
* ff_hot, for four fifths of the switched gate area of six 0.50 long ones.
xfd2 frd2 fire_rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.60 long, sets the sense pulse width
xfd3 frd2 fire_rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width
xfd4 frd3 frd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xfd2
xfd5 frd3 frd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfd3
xfd6 frd4 frd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xfd2
xfd7 frd4 frd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfd3
xfd8 fire_rdn frd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xfd2
xfd9 fire_rdn frd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfd3
xfd10 fire_rd fire_rdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfd11 fire_rd fire_rdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* write recovery gap, bitlines are released to precharge after the wordline has fallen
xfw0 fwd1 fire_w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfw1 fwd1 fire_w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfw2 fwd2 fwd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfw3 fwd2 fwd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfw4 fwd3 fwd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfw5 fwd3 fwd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfw6 fire_wd fwd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfw7 fire_wd fwd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wordline enable: an access start raises wlen, and the end of the delay line
* that runs (fire_r on reads, fire_w on writes) lowers it. Each line's end
* pulls wlenn up through one pfet, so wlen rises and falls through the same
* driver and decoder gates, and the wordline pulse is the line's delay.
xwl0 wlenn start_acc wl0 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 three-stack, wlen rises through the same driver that lowers it
xwl1 wl0 fire_rb wl1 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xwl0
xwl2 wl1 fire_wb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xwl0
xwl3 wlenn start_acc vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only restores wlenn when start falls, so small
xwl4 wlenn fire_rb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one 3.0 pfet ends the read wordline, matched to the rise through the stack
xwl5 wlenn fire_wb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xwl4, for writes

* line ends inverted for the wlen gate and the sense logic, so each line
* output carries this one inverter
xfr0 fire_rb fire_r vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the NAND's 3.0 devices and the sense logic
xfr1 fire_rb fire_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the nfet width
xfw10 fire_wb fire_w vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfr0, for the write end
xfw11 fire_wb fire_w vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet width

* wlen driver 6.0/8.0 for sixteen NAND3 inputs and the wire across the decoder
xwl8 wlen wlenn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 16 NAND3 wlen inputs and wire, fall matched to the rise
xwl9 wlen wlenn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as xwl8, rise

* precharge release: clock high, access, and not yet recovered
xpe0 pendn we_qn pe0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpe1 pe0 fire_rd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpe2 pendn we_q pe1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpe3 pe1 fire_wd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpe4 pe2 we_qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpe5 pe2 fire_rd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpe6 pendn we_q pe2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpe7 pendn fire_wd pe2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpr0 pre_n pendn pr0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpr1 pr0 clk_buf pr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpr2 pr1 ce_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpr3 pre_n pendn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpr4 pre_n clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpr5 pre_n ce_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pre_b driver
* The 50 precharge gates and wire come to about 60 fF. The release leads the
* wordline by about 1 ns, so neither edge needs a wider driver.
xpr6 pre_b pre_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 60 fF of precharge gates and wire
xpr7 pre_b pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the n width

* write enable: wordline start, write access, before fire_w, clock high
* It waits for start, not start0, because we_q of the previous cycle is
* still valid at start0 and would drive stale data in a read after a write.
xwe0 wr_enn start we0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwe1 we0 wr we1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwe2 we1 fire_wb we2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwe3 we2 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwe4 wr_enn start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe5 wr_enn wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe6 wr_enn fire_wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe7 wr_enn clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wr_en driver
xwe8 wr_en wr_enn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 32 write stack gates and wire, about 55 fF, and wr_en leads the wordline by about 0.2 ns
xwe9 wr_en wr_enn vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the n width

* sense pulse: fire_rs up, the delayed copy not yet up, read access
xsa0 saen fire_rs sa0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa1 sa0 fire_rdn sa1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa2 sa1 rd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa3 saen fire_rs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa4 saen fire_rdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa5 saen rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* sae buffers, taper of three to 3.0/6.0 for 17 amplifier tails, about 220 fF
xsb0 sab1 saen vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsb1 sab1 saen vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsb2 sab2 sab1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb3 sab2 sab1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb4 sae sab2 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb5 sae sab2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica column precharge, rblb to vref with no equalizer so the reference holds
xrp0 rbl pre_b vdd_array vdd_array sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp1 rblb pre_b vref vdd_array sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends timing
