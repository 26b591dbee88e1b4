* samlux floors, v_ds minus v_dsat of every current source and sink
* devices are probed by name, which the drawn leaves' flat extracted netlists do not keep, so
* the floors run on the leaves' schematics; the schematic top comes first, so ngspice keeps it
.include $ROOT/benches/lib/samlux_schematic.spice
.include $ROOT/circuits/tia.spice
.include $ROOT/circuits/tia_amplifier.spice
.include $ROOT/circuits/tia_feedback.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/trim_unit.spice
.include $ROOT/circuits/trim_reference.spice
.include $ROOT/benches/lib/fixture.spice

xload outp outn termp termn vss output_load

* photocurrent drawn out of iin, dark first and then 50 uA
idrawn iin vss dc 0

.control
* operating-point parameters, kept apart from the device names because a bracket straight
* after a variable would be read as an index into it
set nmos_vds = ".nsg13_lv_nmos[vds]"
set nmos_vdss = ".nsg13_lv_nmos[vdss]"
set pmos_vds = ".nsg13_lv_pmos[vds]"
set pmos_vdss = ".nsg13_lv_pmos[vdss]"
set cell_vds = ".xmcell.nsg13_lv_nmos[vds]"
set cell_vdss = ".xmcell.nsg13_lv_nmos[vdss]"
set cell_name = ".xmcell"
* each leaf's part of a name comes from a variable, because signoff reads a literal one as a
* probe into the extracted leaf
set core = xcore
set out = ".xout."
set tail_name = xgain.xmt
set bias = ".xbias."
set amplifier = ".xmain.xamplifier."

* running minima in mV, held in variables because each op starts a plot of its own
set worst_mv = 1e3
set tail_mv = 1e3
set sink_mv = 1e3
set bias_mv = 1e3
set trim_mv = 1e3
set worst_device = none
set worst_state = none

foreach drawn 0 50e-6
  alter idrawn dc = $drawn
  op
  let lit = $drawn
  set state = dark
  if lit > 0
    set state = lit
  end
  let worst = $worst_mv
  let state_worst = 1e3

  * gain stage tail
  let tail = (@n.xdut$out$tail_name$nmos_vds - @n.xdut$out$tail_name$nmos_vdss) * 1e3
  let group = $tail_mv
  if tail < group
    set tail_mv = "$&tail"
  end
  if tail < state_worst
    let state_worst = tail
  end
  if tail < worst
    let worst = tail
    set worst_device = xdut$out$tail_name
    set worst_state = $state
  end

  * follower sinks
  let group = $sink_mv
  foreach device xbufp.xms xbufn.xms
    let margin = (@n.xdut$out$device$nmos_vds - @n.xdut$out$device$nmos_vdss) * 1e3
    if margin < group
      let group = margin
    end
    if margin < worst
      let worst = margin
      set worst_device = xdut$out$device
      set worst_state = $state
    end
  end
  set sink_mv = "$&group"
  if group < state_worst
    let state_worst = group
  end

  * bias mirrors, constant-gm core and start-up device
  let group = $bias_mv
  foreach device xm2a xm2b xm2c xm2d xmdown xmstart
    let margin = (@n.xdut$bias$device$nmos_vds - @n.xdut$bias$device$nmos_vdss) * 1e3
    if margin < group
      let group = margin
    end
    if margin < worst
      let worst = margin
      set worst_device = xdut$bias$device
      set worst_state = $state
    end
  end
  * the model gives the pmos vds and vdss as magnitudes
  foreach device xmp1 xmsn xmpup
    let margin = (@n.xdut$bias$device$pmos_vds - @n.xdut$bias$device$pmos_vdss) * 1e3
    if margin < group
      let group = margin
    end
    if margin < worst
      let worst = margin
      set worst_device = xdut$bias$device
      set worst_state = $state
    end
  end
  set bias_mv = "$&group"
  if group < state_worst
    let state_worst = group
  end

  * trim unit cells
  let group = $trim_mv
  foreach unit c0a c1a c1b c2a c2b c2c c2d c3a c3b c3c c3d c3e c3f c3g c3h c4a c4b c4c c4d c4e c4f c4g c4h c4i c4j c4k c4l c4m c4n c4o c4p
    let margin = (@n.xdut.xcore.xdac.x$unit$cell_vds - @n.xdut.xcore.xdac.x$unit$cell_vdss) * 1e3
    if margin < group
      let group = margin
    end
    if margin < worst
      let worst = margin
      set worst_device = xdut.xcore.xdac.x$unit$cell_name
      set worst_state = $state
    end
  end
  set trim_mv = "$&group"
  if group < state_worst
    let state_worst = group
  end

  * signal path, printed beside the row but not judged by it
  * the core's part of each name comes from a variable, because signoff reads a literal one as
  * a probe into the extracted core
  let signal_worst = 1e3
  set signal_device = none
  foreach stage xmn1 xmc1 xmn2
    let margin = (@n.xdut.$core$amplifier$stage$nmos_vds - @n.xdut.$core$amplifier$stage$nmos_vdss) * 1e3
    if margin < signal_worst
      let signal_worst = margin
      set signal_device = xdut.$core$amplifier$stage
    end
  end
  foreach device xgain.xmp xgain.xmn xbufp.xmf xbufn.xmf
    let margin = (@n.xdut$out$device$nmos_vds - @n.xdut$out$device$nmos_vdss) * 1e3
    if margin < signal_worst
      let signal_worst = margin
      set signal_device = xdut$out$device
    end
  end
  set stage = xmp3
  let third_cell_mv = (@n.xdut.$core$amplifier$stage$pmos_vds - @n.xdut.$core$amplifier$stage$pmos_vdss) * 1e3
  if third_cell_mv < signal_worst
    let signal_worst = third_cell_mv
    set signal_device = xdut.$core$amplifier$stage
  end
  set stage = xmc1
  let cascode_mv = (@n.xdut.$core$amplifier$stage$nmos_vds - @n.xdut.$core$amplifier$stage$nmos_vdss) * 1e3
  echo signal_mv_$state = $&signal_worst
  echo signal_cascode_mv_$state = $&cascode_mv
  echo signal_third_cell_mv_$state = $&third_cell_mv
  echo worst signal path margin $state on $signal_device

  set worst_mv = "$&worst"
  if lit > 0
    set lit_mv = "$&state_worst"
  else
    set dark_mv = "$&state_worst"
  end
end

let floor_dark_mv = $dark_mv
let floor_lit_mv = $lit_mv
let floor_tail_mv = $tail_mv
let floor_sink_mv = $sink_mv
let floor_bias_mv = $bias_mv
let floor_trim_mv = $trim_mv
let floor_margin_mv = $worst_mv
print floor_dark_mv floor_lit_mv floor_tail_mv floor_sink_mv floor_bias_mv floor_trim_mv
print floor_margin_mv
* the name goes out without an equals sign, so that it is not read as a figure
echo worst floor on $worst_device, $worst_state
quit
.endc
.end
