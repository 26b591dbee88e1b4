* tia feedback and lift resistors
.subckt tia_feedback in out vss

* r_f, 2.31 kohm at typical with its contacts
xrf in out vss rppd w=1u l=8.7u b=0
* c_f, about 15.5 fF, placed for 0.83 dB of peaking at slow_hot_bcs, the least damped corner, and
* 0.92 dB at the crossing slow_cold_bcs, with the drawn output leaf's input on out
xcf in out cap_cmim w=3.15u l=3.15u

* lift, r_f / r_lift about 0.1, sets tia_out near 0.76 V at slow_hot; low enough that xmp3 keeps
* most of its v_ds on a '1', while the gain stage's tail keeps 120 mV over its v_dsat at slow_hot_bcs
xrlift in vss vss rppd w=1u l=90u b=0

.ends tia_feedback
