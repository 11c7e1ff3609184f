* comparator: continuous-time, hysteresis by current steering, off while tm is low
.subckt comparator vdd vss inp inn tm vbq out

* input pair
Xinput_p drain_ref inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area keeps the offset sigma under 2 mV
Xinput_n stage1 inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches Xinput_p

* tail, two N units
Xtail_a tail vbq vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ N unit
Xtail_b tail vbq vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ N unit

* mirror load
Xload_ref drain_ref drain_ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 2 leaves Xinput_p headroom at 1.62 V, large area for offset
Xload_out stage1 drain_ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches Xload_ref

* hysteresis
* The steered current is drawn from the side that holds the present decision,
* so the input must overcome it before the output can change.
Xsteer_source steer vbq vss vss sky130_fd_pr__nfet_01v8 W=1 L=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/9 of an N unit, about 5 mV each way
Xsteer_high drain_ref out steer vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xsteer_low stage1 second steer vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

* second stage
Xgain_p second stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load W/L balances one N unit, quarter gate area keeps stage1 fast
Xgain_n second vbq vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ N unit

* output inverter
Xout_n out second vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one buffer input, L matches Xout_p
Xout_p out second vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while tm is low, and L=0.5 cuts its leakage at ff, 70 C from 21 nA to pA

* power-down
* With vbq at vss every current is off. These pull stage1, second, the mirror,
* the pair's tail and the steering node to vdd, so the gain stage is off, out is
* held low and every node has a conducting path. Left to leakage, the tail and
* mirror nodes settled at different levels from one operating point to the next,
* and the whole filter's operating point was lost at some trim codes.
Xoff_stage1 stage1 tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xoff_second second tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xoff_drain_ref drain_ref tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xoff_tail tail tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
Xoff_steer steer tm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

.ends comparator
