.subckt tdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 en vdd vss

* The stop line's first stage puts about twice the gate width on its input that
* REF's buffer sees on the start side, so two reference buffers in parallel drive
* it and stop rises about as fast as start.
xstopdrive1 stop stop0 vdd vss ref_buffer
xstopdrive2 stop stop0 vdd vss ref_buffer

* lines and sense amplifiers
xstage0 start stop0 start1 stop1 q0 en vdd vss tdc_stage
xstage1 start1 stop1 start2 stop2 q1 en vdd vss tdc_stage
xstage2 start2 stop2 start3 stop3 q2 en vdd vss tdc_stage
xstage3 start3 stop3 start4 stop4 q3 en vdd vss tdc_stage
xstage4 start4 stop4 start5 stop5 q4 en vdd vss tdc_stage
xstage5 start5 stop5 start6 stop6 q5 en vdd vss tdc_stage
xstage6 start6 stop6 start7 stop7 q6 en vdd vss tdc_stage
xstage7 start7 stop7 start8 stop8 q7 en vdd vss tdc_stage
xstage8 start8 stop8 start9 stop9 q8 en vdd vss tdc_stage
xstage9 start9 stop9 start10 stop10 q9 en vdd vss tdc_stage
xstage10 start10 stop10 start11 stop11 q10 en vdd vss tdc_stage
xstage11 start11 stop11 start12 stop12 q11 en vdd vss tdc_stage

* wiring between stages and to the logic
cstart1 start1 vss 1.5f
cstart2 start2 vss 1.5f
cstart3 start3 vss 1.5f
cstart4 start4 vss 1.5f
cstart5 start5 vss 1.5f
cstart6 start6 vss 1.5f
cstart7 start7 vss 1.5f
cstart8 start8 vss 1.5f
cstart9 start9 vss 1.5f
cstart10 start10 vss 1.5f
cstart11 start11 vss 1.5f
cstart12 start12 vss 1.5f
cstop1 stop1 vss 1.5f
cstop2 stop2 vss 1.5f
cstop3 stop3 vss 1.5f
cstop4 stop4 vss 1.5f
cstop5 stop5 vss 1.5f
cstop6 stop6 vss 1.5f
cstop7 stop7 vss 1.5f
cstop8 stop8 vss 1.5f
cstop9 stop9 vss 1.5f
cstop10 stop10 vss 1.5f
cstop11 stop11 vss 1.5f
cstop12 stop12 vss 1.5f
cq0 q0 vss 2f
cq1 q1 vss 2f
cq2 q2 vss 2f
cq3 q3 vss 2f
cq4 q4 vss 2f
cq5 q5 vss 2f
cq6 q6 vss 2f
cq7 q7 vss 2f
cq8 q8 vss 2f
cq9 q9 vss 2f
cq10 q10 vss 2f
cq11 q11 vss 2f

* logic inputs, kit cells included by the caller
xinput0 input0 q0 vdd vss sg13g2_inv_1
xinput1 input1 q1 vdd vss sg13g2_inv_1
xinput2 input2 q2 vdd vss sg13g2_inv_1
xinput3 input3 q3 vdd vss sg13g2_inv_1
xinput4 input4 q4 vdd vss sg13g2_inv_1
xinput5 input5 q5 vdd vss sg13g2_inv_1
xinput6 input6 q6 vdd vss sg13g2_inv_1
xinput7 input7 q7 vdd vss sg13g2_inv_1
xinput8 input8 q8 vdd vss sg13g2_inv_1
xinput9 input9 q9 vdd vss sg13g2_inv_1
xinput10 input10 q10 vdd vss sg13g2_inv_1
xinput11 input11 q11 vdd vss sg13g2_inv_1

* The last start output sees the gates of a thirteenth stage, so that its delay,
* which sets the last transition, matches the others. The last stop output drives no comparison.
xendstartn vss start12 vss vss sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
xendstartp vdd start12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
.ends
