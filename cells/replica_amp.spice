* replica sense amplifier

* The data amplifier's schematic, every width doubled
* and every length kept, so that calibration times the stage that reads.
* Twice the width halves the offset variance that calibration copies into
* every read, at under the former replica's supply current. The drawn data
* amplifier's wiring (about 50 fF) is not copied, because it would raise
* that current by half again. It slows the data amplifier's decision but
* not its sign, and the FSM samples resolved at the next clock edge.

.subckt replica_amp inp inn sae out vdd vss

* tail and input pair
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the data tail, so the doubled pair integrates at the data amplifier's rate
xinp da inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 um2, twice the data pair, about 3.2 mV of pair threshold sigma against its 4.7 mV
xinn db inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xinp

* cross-coupled latch
xla la lb da vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the data latch
xlb lb la db vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xla
xpa la lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the data pull-up
xpb lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpa

* reset while sae is low
xra la sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the data reset
xrb lb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xra
xrda da sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the data reset
xrdb db sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xrda

* latch buffers
xian ia la vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ twice the data buffer, so la carries the data amplifier's load per width
xiap ia la vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the data buffer, same trip point
xibn ib lb vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ matches xian
xibp ib lb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xiap
xjan ja ia vss vss sky130_fd_pr__nfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26 $ twice the data stage, so ia carries its load per width
xjap ja ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the data stage

* output driver
* Both drivers are off while sae is low, and the keeper holds resolved
* until the FSM samples it. out drives only the FSM's bridge where dout
* carries 10 fF, so out moves 13 to 47 ps sooner than the data schematic's.
xop out ja vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the data driver, so ja carries its load per width
xon out ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the data driver, so ib carries its load per width
xkn ob out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the data keeper
xkp ob out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the data keeper
xfn out ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the data keeper, long so xop overrides it
xfp out ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the data keeper

.ends replica_amp
