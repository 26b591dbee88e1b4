* tia feedback and lift resistors
.subckt tia_feedback in out vss

* r_f, 2.31 kohm at typical with its contacts
xrf in out vss rppd w=1u l=8.7u b=0
* c_f, about 11.0 fF, placed for 0.9 dB of peaking at slow_hot_bcs, the least damped corner
xcf in out cap_cmim w=2.65u l=2.65u

* lift, r_f / r_lift about 0.16, sets tia_out near 0.79 V at slow_hot for the gain stage's pair and tail
xrlift in vss vss rppd w=1u l=56u b=0

.ends tia_feedback
