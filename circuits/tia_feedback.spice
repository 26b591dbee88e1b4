* tia feedback and lift resistors
.subckt tia_feedback in out vss

* r_f, 2.18 kohm at typical with its contacts
xrf in out vss rppd w=1u l=8.2u b=0
* c_f, about 25 fF, placed for about 60 degrees of loop margin at slow_cold and slow_hot_bcs
xcf in out cap_cmim w=4.1u l=4.1u

* lift, r_f / r_lift about 0.34, sets tia_out near 0.73 V at slow_hot for the gain stage's pair and tail
xrlift in vss vss rppd w=1u l=25u b=0

.ends tia_feedback
