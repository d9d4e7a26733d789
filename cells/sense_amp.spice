* sense_amp

.subckt sense_amp inp inn sae out vdd vss

* tail and input pair
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ with the reset gates about 9 fF on sae, inside the share of the sae budget
xinp da inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2, about 4.7 mV of pair threshold sigma, the larger share of the offset
xinn db inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xinp

* cross-coupled latch
xla la lb da vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the former 0.6 um2 at a shorter length, so the latch regenerates against the wiring on la and lb
xlb lb la db vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xla
xpa la lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ regenerates late, so its offset counts least; short so the row keeps its width
xpb lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matches xpa

* reset while sae is low
xra la sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores in well under the 3 ns low phase
xrb lb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xra
xrda da sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears the pair drains so no old decision is kept
xrdb db sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xrda

* latch buffers
* la and lb drive nothing but these two inverters. Their outputs are low
* after every reset, so the load on la and lb does not depend on the last
* decision, as it did with the NAND latch that la and lb once drove.
xian ia la vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ sets the trip point with xiap below the losing side's dip to about 1 V
xiap ia la vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ strong, so ia rises early as la regenerates; the losing side then lifts ia by 0.2 V at most
xibn ib lb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ matches xian
xibp ib lb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xiap
xjan ja ia vss vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.412 as=0.412 pd=3.42 ps=3.42 $ the rising out's extra stage, so it falls fast
xjap ja ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ja rises in the reset phase

* output driver
* Both drivers are off while sae is low, and the keeper then holds out.
xop out ja vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp edge into 10 fF plus wire, and strong against xfn
xon out ib vss vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.412 as=0.412 pd=3.42 ps=3.42 $ the tallest the top row holds; ib need not load like ia, the decision is made by then
xkn ob out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as long as xfn, so the two share one diffusion
xkp ob out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper sense, minimum
xfn out ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so xop overrides it quickly
xfp out ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ xon is four times as strong

.ends sense_amp
