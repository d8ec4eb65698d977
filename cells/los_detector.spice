* los_detector: loss of signal on the first limiting stage, los high while lost
.subckt los_detector inp inn los nbias vdd vss

* signal preamp, gain about 4.4, so that the offsets of the detector and the
* comparator (a few mV) move the threshold little
xm_gain_p gain_n inp gain_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 18 fF on c1 a side at 250 MHz (tt), Miller included; L = 0.5 halves the offset of L = 0.15
xm_gain_n gain_p inn gain_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xm_gain_p
xm_gain_tail gain_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 50 uA from nbias; long, so that its current, which sets filt, matches the replica tail
xr_gain_p vdd gain_p vss sky130_fd_pr__res_high_po w=0.69 l=25 $ 12 kOhm, gain about 4.4 at 25 uA
xr_gain_n vdd gain_n vss sky130_fd_pr__res_high_po w=0.69 l=25 $ matches xr_gain_p

* signal detector: the higher preamp side drives filt
xm_detect_p vdd gain_p filt filt sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 1 to 3 uA, 1 mV of mismatch; own p-well at filt, so filt sits high enough for the comparator
xm_detect_n vdd gain_n filt filt sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm_detect_p
xr_filt filt vss vss sky130_fd_pr__res_high_po w=0.35 l=485 $ 450 kOhm, with xc_filt about 1 us of decay
xc_filt filt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 2 pF

* replica level: a string fed by 20 uA from nbias, a fortieth of the stage's
* tail, so that level_p and the taps below it sit at the stage's output level
* and their differences are fixed fractions of the stage's swing. The replica
* pair sees level_p against level_n while los is high (the larger level, to be
* passed for deassert) and against level_mid while los is low, so the
* hysteresis is the ratio of the two levels and follows no corner.
xr_level_top vdd level_p vss sky130_fd_pr__res_high_po w=0.69 l=48.8 $ 23 kOhm, common mode as the stage's 1.19 kOhm at 0.4 mA
xr_level_low level_p level_mid vss sky130_fd_pr__res_high_po w=1.41 l=4.1 $ 1.22 kOhm, 24 mV: the assert level
xr_level_high level_mid level_n vss sky130_fd_pr__res_high_po w=1.41 l=0.5 $ 0.39 kOhm, adds 0.32 to the level: 2.4 to 2.6 dB of hysteresis over the corners
xm_level level_n nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 uA, long for matching: it scales the threshold
xm_select_high_n level_n los replica_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ level_n while los is high; a gate, no DC current
xm_select_high_p level_n inverted replica_in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the pfet passes 1.3 V where the nfet is weak
xm_select_low_n level_mid inverted replica_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ level_mid while los is low
xm_select_low_p level_mid los replica_in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xm_select_high_p

* replica preamp and detector, as the signal's
xm_replica_p replica_n level_p replica_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xm_gain_p
xm_replica_n replica_p replica_in replica_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xm_gain_n
xm_replica_tail replica_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xm_gain_tail
xr_replica_p vdd replica_p vss sky130_fd_pr__res_high_po w=0.69 l=25 $ as xr_gain_p
xr_replica_n vdd replica_n vss sky130_fd_pr__res_high_po w=0.69 l=25 $ as xr_gain_n
xm_refdet_p vdd replica_p fref fref sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm_detect_p
xm_refdet_n vdd replica_n fref fref sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm_detect_n
xr_fref fref vss vss sky130_fd_pr__res_high_po w=0.35 l=485 $ as xr_filt
xc_fref fref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: filters the string's noise, and fref follows a change of level in 0.1 us

* comparator: cross-coupled loads beside the diode loads at 0.9 of their
* width raise the gain without a hysteresis of their own, which would grow
* with temperature as the detector's slope falls
xm_compare_filt compare_left filt compare_tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion, 1 mV of offset
xm_compare_fref compare_right fref compare_tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xm_compare_filt
xm_compare_tail compare_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xm_diode_left compare_left compare_left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
xm_diode_right compare_right compare_right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm_diode_left
xm_cross_left compare_right compare_left vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=1 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 0.9 of the diode
xm_cross_right compare_left compare_right vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=1 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ matches xm_cross_left

* output stage: the left current pulls decision down, the right pulls it up
xm_out_left mirror compare_left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies xm_diode_left
xm_mirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror master
xm_out_down decision mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm_mirror
xm_out_right decision compare_right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies xm_diode_right

* inverters to 1.8 V CMOS, decision high while filt is below fref
xm_inv1_n inverted decision vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, little crowbar current on a slow edge
xm_inv1_p inverted decision vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about twice the nfet
xm_inv2_n los inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the los wire
xm_inv2_p los inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about twice the nfet
.ends los_detector
