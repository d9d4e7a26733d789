* sense_amp

.subckt sense_amp inp inn sae out vdd vss

* tail and input pair
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the reset gates about 8 fF on sae; 5 um decided 10 ps sooner for 1% more supply current
xinp da inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2, about 4.7 mV of pair threshold sigma, the larger share of the offset
xinn db inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xinp

* cross-coupled latch
xla la lb da vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the former 0.6 um2 at a shorter length, so the latch regenerates against the wiring on la and lb
xlb lb la db vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xla
xpa la lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ regenerates late, so its offset counts least; minimum, since its crowbar current flows on every read
xpb lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xpa

* reset while sae is low
xra la sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores in well under the 3 ns low phase
xrb lb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xra
xrda da sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears the pair drains so no old decision is kept
xrdb db sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xrda

* latch buffers
* la and lb drive nothing but these two inverters. Their outputs are low
* after every reset, so the load on la and lb does not depend on the last
* decision, as it did with the NAND latch that la and lb once drove.
xian ia la vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.162 as=0.162 pd=1.70 ps=1.70 $ sets the trip point with xiap below the losing side's dip to about 1 V; both at 0.7 of their former width to unload la
xiap ia la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 1.5 times xian, so ia rises early as la regenerates
xibn ib lb vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.162 as=0.162 pd=1.70 ps=1.70 $ matches xian
xibp ib lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xiap
xjan ja ia vss vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.412 as=0.412 pd=3.42 ps=3.42 $ the rising out's extra stage, so it falls fast
xjap ja ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ja rises in the reset phase

* output driver
* Both drivers are off while sae is low, and the keeper then holds out.
xop out ja vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp edge into 10 fF plus wire, and strong against xfn
xon out ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ still over twice xfp through its long length; ib need not load like ia, the decision is made by then
xkn ob out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as long as xfn, so the two share one diffusion
xkp ob out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper sense, minimum
xfn out ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so xop overrides it quickly
xfp out ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ xon is four times as strong

.ends sense_amp
