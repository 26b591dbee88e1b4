* samlux supply rejection, differential output at the termination per volt on vdd
.include $ROOT/benches/lib/fixture.spice

xload outp outn termp termn vss output_load

* photocurrent drawn out of iin, dark first and then 50 uA, a '1' at full swing
idrawn iin vss dc 0

.control
alter @vsup[acmag] = 1

* differential output per volt of supply, mid-scale code
foreach drawn 0 50e-6
  alter idrawn dc = $drawn
  let lit = $drawn
  set state = dark
  if lit > 0
    set state = lit
  end
  ac dec 40 10meg 2g
  let supply_gain = vdb(termp, termn)
  meas ac supply_max max supply_gain
  meas ac supply_10meg find supply_gain at=10meg
  meas ac supply_150meg find supply_gain at=150meg
  meas ac supply_1g find supply_gain at=1g
  meas ac supply_2g find supply_gain at=2g
  echo supply_{$state}_db = $&supply_max
  echo supply_{$state}_10meg_db = $&supply_10meg
  echo supply_{$state}_150meg_db = $&supply_150meg
  echo supply_{$state}_1g_db = $&supply_1g
  echo supply_{$state}_2g_db = $&supply_2g

  * curve for the datasheet
  set wr_vecnames
  set wr_singlescale
  wrdata supply_{$state}.txt supply_gain
end
quit
.endc
.end
