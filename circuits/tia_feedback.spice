* tia feedback and lift resistors
.subckt tia_feedback in out vss

* feedback, r_f about 1.4 kohm typical with its contacts
xrf in out vss rppd w=1u l=5.2u b=0
* smallest mim, about 2 fF, so c_f + c_gd is about 27 fF
xcf in out cap_cmim w=1.14u l=1.14u

* lift, about 2.5 kohm, raises the output by about 0.3 V
* less lift would leave the gain stage tail under 0.1 V at slow and hot
xrls in vss vss rppd w=1u l=9.3u b=0

* estimated wire load, input node
cwin in vss 8f
.ends tia_feedback
