start-up of the bias block alone on a supply ramp, loaded by the devices that its lines drive
.param vdd=1.8
.options klu
.include ../cells/bias.spice

* supply and bias current ramp from zero in 10 us, as in the startup bench
vsupply supply 0 pwl(0 0 10u {vdd})
rvdda supply vdda 1
iibias 0 ibias_s pwl(0 0 10u 10u)
ribias ibias_s 0 10meg

* the block's own supply current and its reference current
vblock vdda vdda_bias 0
vref ibias_s ibias 0
xbias ibias vbp vbpc vbnc vbn vdda_bias 0 bias

* loads: each device on a bias line in both OTAs (ota_core), both CMFBs (cmfb_core) and the hold (cmhold_amp), with
* its own size and junction areas, and m for its copies in the other blocks. Every one is saturated, as in its
* block: the pmos tails drain into vss, the top sources feed the pmos cascodes, and the nmos cascodes stand on the
* fold sinks

* vbp: OTA tails, CMFB tails, the hold's tail and the OTA top sources
Xtails tails vbp vdda vdda sky130_fd_pr__pfet_01v8 w=192 l=3 nf=8 as=55.68 ad=55.68 ps=52.64 pd=4.64 m=2
vtails tails 0 0
Xcmfbtails 0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=3 nf=2 as=13.92 ad=13.92 ps=49.16 pd=1.16 m=2
Xholdtail 0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=3 nf=4 as=27.84 ad=27.84 ps=50.32 pd=2.32
Xtops top vbp vdda vdda sky130_fd_pr__pfet_01v8 w=208 l=6 nf=8 as=60.32 ad=60.32 ps=56.64 pd=4.64 m=4

* vbpc: OTA pmos cascodes
Xpcascodes 0 vbpc top vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16 m=4

* vbnc: OTA nmos cascodes and the hold's cascode, on one fold node
Xncascodes vdda vbnc fold 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16 m=4
Xholdcascode vdda vbnc fold 0 sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* vbn: OTA fold sinks
Xsinks fold vbn sinks 0 sky130_fd_pr__nfet_01v8 w=72 l=12 nf=4 as=20.88 ad=20.88 ps=38.32 pd=2.32 m=4
vsinks sinks 0 0

* no device in the loads mirrors the cascode diodes, so a copy of each diode reads its current; together they add
* under 5% to the gate area on vbpc and vbnc
Xpcsense pcsense vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=3.2 as=0.29 ad=0.29 ps=2.58 pd=2.58
vpcsense pcsense 0 0
Xncsense vdda vbnc ncsense 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
vncsense ncsense 0 0

.control
set num_threads=1
tran 10n 40u 0 20n

* each current against its value at the end of the run; settle_us is the last time after the ramp at which any of
* them lies outside 5% of it. A current that ends below 100 nA never started, and counts as unsettled to the end
let ramp_end = 10u
let last = length(time) - 1
let t_out = ramp_end
foreach current i(vblock) i(vref) i(vtails) i(vsinks) i(vpcsense) i(vncsense)
  let wave = $current
  let final = wave[last]
  let outside = abs(wave - final) gt 0.05*abs(final)
  let latest = vecmax(outside*time)
  if abs(final) lt 100n
    let latest = time[last]
  end
  if latest gt t_out
    let t_out = latest
  end
end
let settle_us = (t_out - ramp_end)*1e6

let block_ua = i(vblock)[last]*1e6
let tails_ua = i(vtails)[last]*1e6
let sinks_ua = i(vsinks)[last]*1e6
let vbp_v = v(vbp)[last]
let vbpc_v = v(vbpc)[last]
let vbnc_v = v(vbnc)[last]
let vbn_v = v(vbn)[last]
print settle_us block_ua tails_ua sinks_ua vbp_v vbpc_v vbnc_v vbn_v
.endc
.end
