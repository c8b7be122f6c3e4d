sense amplifier input offset, bitlines and output latch as loads
.include benches/q_load.spice

.param split = 0
.param vbl = {vdd + min(split, 0)}
.param vblb = {vdd - max(split, 0)}

* supply
vsupply vdd 0 {vdd}

* bitlines, split applied through 10k so that kickback acts as on a floating line
rbl blsrc bl 10k
rblb blbsrc blb 10k
vbl blsrc 0 {vbl}
vblb blbsrc 0 {vblb}
cbl bl 0 20f
cblb blb 0 20f
xprecharge bl blb pre_b vdd 0 rgs_precharge

* controls
vpre pre_bsrc 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.8n {vdd} 2.9n 0)
rpre pre_bsrc pre_b 50
vse sesrc 0 pwl(0 0 2.5n 0 2.6n {vdd})
rse sesrc se 50
vdlat dlatsrc 0 {vdd}
rdlat dlatsrc dlat 50

* amplifier and output latch with the full q load
xsa bl blb se set_b rst_b vdd 0 rgs_sense_amp
xdout set_b rst_b dlat q vdd 0 rgs_dout
xqload q vdd rgs_q_load

* output latch preset
.nodeset v(xdout.qs)=0 v(xdout.qr)={vdd}

.control
set lo = -0.256
set hi = 0.256

* bisection from 512 mV down to 1 mV, decided after precharge has returned
repeat 9
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alterparam split = $mid
  reset
  tran 10p 3.8n
  let last = length(time) - 1
  let decision = v(rst_b)[last] - v(set_b)[last]
  if decision > 0
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end

let offset = 1000 * ($lo + $hi) / 2
echo offset_mv = $&offset
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
