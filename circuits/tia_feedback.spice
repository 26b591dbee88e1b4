* tia feedback and lift resistors
.subckt tia_feedback in out vss

* feedback, r_f about 1.2 kohm typical with the contacts
xrf in out vss rppd w=1u l=5.5u b=0
* smallest mim, about 2 fF, so c_f + c_gd is about 26 fF
xcf in out cap_cmim w=1.14u l=1.14u

* lift, draws v_m / r_ls through r_f and raises the output by about 0.35 V
xrls in vss vss rppd w=1u l=8u b=0

* estimated wire load, input node
cwin in vss 8f
.ends tia_feedback
