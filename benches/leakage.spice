* leakage: each device's current into vfl and vflt at the reset level, from copies at those voltages
.include ../cells/pixel.spice
.include fixture.spice

* no row names a photocurrent: the 20 pA of row 4
.param iph = 2e-11
vlight light 0 dc 1

* device copies, sizes as in cells/diffamp.sch; each terminal on the floating node has a source
* of its own, whose current is the device's current into that node
vpdd pdd 0 1.2
vpfl pfl 0 1
vpflt pflt 0 1
vpdiff pdiff 0 1
vptw ptw 0 1
vpdp pdp 0 1
vpdpt pdpt 0 1

* on vfl
vin_fl in_fl pfl 0
xin pdp in_fl pdd pdd sg13_lv_pmos w=0.15u l=4u
vsw_fl sw_fl pfl 0
xsw pdiff pdd sw_fl pdd sg13_lv_pmos w=0.15u l=4u as=0.051p ps=0.98u ad=0.051p pd=0.98u

* on vflt
vin_flt in_flt pflt 0
xint pdpt in_flt pdd pdd sg13_lv_pmos w=0.15u l=4u
vsw_flt sw_flt pflt 0
xswt ptw pdd sw_flt pdd sg13_lv_pmos w=0.15u l=4u as=0.051p ps=0.98u ad=0.051p pd=0.98u

* the twin's switch again, with vtw 0.3 V down as after most of a 100 ms hold
vptwlow ptwlow 0 1
vswlow_flt swlow_flt pflt 0
xswtlow ptwlow pdd swlow_flt pdd sg13_lv_pmos w=0.15u l=4u as=0.051p ps=0.98u ad=0.051p pd=0.98u

.control
* the pixel in reset (ack is high at t = 0): the closed switches give the reset levels
op
let v_dd = v(vdd) - v(vss)
let v_fl = v(xdut.xda.vfl) - v(vss)
let v_flt = v(xdut.xda.vflt) - v(vss)
let v_dp = v(xdut.xda.dp) - v(vss)
let v_dpt = v(xdut.xda.dpt) - v(vss)
alter vpdd dc = v_dd
alter vpfl dc = v_fl
alter vpdiff dc = v_fl
alter vpflt dc = v_flt
alter vptw dc = v_flt
alter vptwlow dc = v_flt - 0.3
alter vpdp dc = v_dp
alter vpdpt dc = v_dpt
let vsg = 1e3*(v_dd - v_fl)
let vds = 1e3*(v_dd - v_dp)
set vsg = "$&vsg"
set vds = "$&vds"

* the copies with the switches open, their gates at vdd
op
let vsg_mv = $vsg
let vds_in_mv = $vds
let in_fl_fa = 1e15*i(vin_fl)
let sw_fl_fa = 1e15*i(vsw_fl)
let in_flt_fa = 1e15*i(vin_flt)
let sw_flt_fa = 1e15*i(vsw_flt)
let sw_flt_low_fa = 1e15*i(vswlow_flt)
let fl_fa = in_fl_fa + sw_fl_fa
let flt_fa = in_flt_fa + sw_flt_fa
print vsg_mv vds_in_mv in_fl_fa sw_fl_fa in_flt_fa sw_flt_fa sw_flt_low_fa fl_fa flt_fa
.endc
.end
