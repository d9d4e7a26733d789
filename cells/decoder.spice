* row decoder with address flops and wordline drivers
.subckt decoder clk a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address flops, each with its complement for the predecoders
xf0 clk a0 q0 n0 vdd vss dff
xf1 clk a1 q1 n1 vdd vss dff
xf2 clk a2 q2 n2 vdd vss dff
xf3 clk a3 q3 n3 vdd vss dff

* low predecoder, pa<k> high for (a1 a0) = k; NAND2 stack 0.84, inverter drives four NAND3 gates
xpa0n0 pa0b n1 pa0x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 stack of the predecoder
xpa0n1 pa0x n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as n0
xpa0p0 pa0b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up
xpa0p1 pa0b n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p0
xpa0i0 pa0 pa0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter drives four NAND3 inputs
xpa0i1 pa0 pa0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width
xpa1n0 pa1b n1 pa1x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 stack of the predecoder
xpa1n1 pa1x q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as n0
xpa1p0 pa1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up
xpa1p1 pa1b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p0
xpa1i0 pa1 pa1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter drives four NAND3 inputs
xpa1i1 pa1 pa1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width
xpa2n0 pa2b q1 pa2x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 stack of the predecoder
xpa2n1 pa2x n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as n0
xpa2p0 pa2b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up
xpa2p1 pa2b n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p0
xpa2i0 pa2 pa2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter drives four NAND3 inputs
xpa2i1 pa2 pa2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width
xpa3n0 pa3b q1 pa3x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 stack of the predecoder
xpa3n1 pa3x q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as n0
xpa3p0 pa3b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up
xpa3p1 pa3b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p0
xpa3i0 pa3 pa3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter drives four NAND3 inputs
xpa3i1 pa3 pa3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width

* high predecoder, pb<k> high for (a3 a2) = k
xpb0n0 pb0b n3 pb0x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 stack of the predecoder
xpb0n1 pb0x n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as n0
xpb0p0 pb0b n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up
xpb0p1 pb0b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p0
xpb0i0 pb0 pb0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter drives four NAND3 inputs
xpb0i1 pb0 pb0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width
xpb1n0 pb1b n3 pb1x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 stack of the predecoder
xpb1n1 pb1x q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as n0
xpb1p0 pb1b n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up
xpb1p1 pb1b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p0
xpb1i0 pb1 pb1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter drives four NAND3 inputs
xpb1i1 pb1 pb1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width
xpb2n0 pb2b q3 pb2x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 stack of the predecoder
xpb2n1 pb2x n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as n0
xpb2p0 pb2b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up
xpb2p1 pb2b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p0
xpb2i0 pb2 pb2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter drives four NAND3 inputs
xpb2i1 pb2 pb2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width
xpb3n0 pb3b q3 pb3x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 stack of the predecoder
xpb3n1 pb3x q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as n0
xpb3p0 pb3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up
xpb3p1 pb3b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p0
xpb3i0 pb3 pb3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter drives four NAND3 inputs
xpb3i1 pb3 pb3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width

* row gates, NAND3 with wlen nearest the output because it arrives last
* Stack 3.0 um with its wlen device 2.0 um, wlen pull-up 1.4 um, driver
* 6.0/4.0 into about 110 fF of wordline. The wordline's rise (stack, then
* driver pfet) and fall (wlen pull-up, then driver nfet) take about equal
* times, so its pulse is the delay line's. The wlen devices are smaller than
* the rest of the stack because wlen swings all 16 of them every access.
xr0n0 wb0 wlen r0x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr0n1 r0x pa0 r0y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr0n2 r0y pb0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr0p0 wb0 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr0p1 wb0 pa0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr0p2 wb0 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr0d0 wl0 wb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr0d1 wl0 wb0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr1n0 wb1 wlen r1x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr1n1 r1x pa1 r1y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr1n2 r1y pb0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr1p0 wb1 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr1p1 wb1 pa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr1p2 wb1 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr1d0 wl1 wb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr1d1 wl1 wb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr2n0 wb2 wlen r2x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr2n1 r2x pa2 r2y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr2n2 r2y pb0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr2p0 wb2 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr2p1 wb2 pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr2p2 wb2 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr2d0 wl2 wb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr2d1 wl2 wb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr3n0 wb3 wlen r3x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr3n1 r3x pa3 r3y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr3n2 r3y pb0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr3p0 wb3 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr3p1 wb3 pa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr3p2 wb3 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr3d0 wl3 wb3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr3d1 wl3 wb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr4n0 wb4 wlen r4x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr4n1 r4x pa0 r4y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr4n2 r4y pb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr4p0 wb4 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr4p1 wb4 pa0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr4p2 wb4 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr4d0 wl4 wb4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr4d1 wl4 wb4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr5n0 wb5 wlen r5x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr5n1 r5x pa1 r5y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr5n2 r5y pb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr5p0 wb5 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr5p1 wb5 pa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr5p2 wb5 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr5d0 wl5 wb5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr5d1 wl5 wb5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr6n0 wb6 wlen r6x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr6n1 r6x pa2 r6y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr6n2 r6y pb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr6p0 wb6 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr6p1 wb6 pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr6p2 wb6 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr6d0 wl6 wb6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr6d1 wl6 wb6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr7n0 wb7 wlen r7x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr7n1 r7x pa3 r7y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr7n2 r7y pb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr7p0 wb7 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr7p1 wb7 pa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr7p2 wb7 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr7d0 wl7 wb7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr7d1 wl7 wb7 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr8n0 wb8 wlen r8x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr8n1 r8x pa0 r8y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr8n2 r8y pb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr8p0 wb8 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr8p1 wb8 pa0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr8p2 wb8 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr8d0 wl8 wb8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr8d1 wl8 wb8 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr9n0 wb9 wlen r9x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr9n1 r9x pa1 r9y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr9n2 r9y pb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr9p0 wb9 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr9p1 wb9 pa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr9p2 wb9 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr9d0 wl9 wb9 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr9d1 wl9 wb9 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr10n0 wb10 wlen r10x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr10n1 r10x pa2 r10y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr10n2 r10y pb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr10p0 wb10 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr10p1 wb10 pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr10p2 wb10 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr10d0 wl10 wb10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr10d1 wl10 wb10 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr11n0 wb11 wlen r11x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr11n1 r11x pa3 r11y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr11n2 r11y pb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr11p0 wb11 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr11p1 wb11 pa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr11p2 wb11 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr11d0 wl11 wb11 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr11d1 wl11 wb11 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr12n0 wb12 wlen r12x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr12n1 r12x pa0 r12y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr12n2 r12y pb3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr12p0 wb12 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr12p1 wb12 pa0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr12p2 wb12 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr12d0 wl12 wb12 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr12d1 wl12 wb12 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr13n0 wb13 wlen r13x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr13n1 r13x pa1 r13y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr13n2 r13y pb3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr13p0 wb13 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr13p1 wb13 pa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr13p2 wb13 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr13d0 wl13 wb13 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr13d1 wl13 wb13 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr14n0 wb14 wlen r14x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr14n1 r14x pa2 r14y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr14n2 r14y pb3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr14p0 wb14 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr14p1 wb14 pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr14p2 wb14 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr14d0 wl14 wb14 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr14d1 wl14 wb14 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall

xr15n0 wb15 wlen r15x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wlen device, narrower than the stack because wlen swings all 16
xr15n1 r15x pa3 r15y vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.0 stack for the wordline rise
xr15n2 r15y pb3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as n1
xr15p0 wb15 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ wlen pull-up, sets the wordline's fall
xr15p1 wb15 pa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static during the pulse, so 0.84 is enough
xr15p2 wb15 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as p1
xr15d0 wl15 wb15 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall side of the 110 fF wordline
xr15d1 wl15 wb15 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ rise side, matched to the fall
.ends decoder
