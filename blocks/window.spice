* pfd up-down difference flag
.subckt window up dn ref4 wide ibias vddd vdda vss

* ramp current
* a tenth of ibias and the replica loop's trim current, summed in a pmos diode and mirrored
* into the ramps' diode; the fixed part is under the need at every corner, so the trim only adds
* vtrim drives no ramp, since the ramps' feet would couple into it and offset the loop
xbiasdio ibias ibias vss vss sg13_lv_nmos w=1u l=0.26u m=10
xfixed sum ibias vss vss sg13_lv_nmos w=1u l=0.26u
xtrim sum vtrim vss vss sg13_lv_nmos w=0.5u l=0.26u
xsumdio sum sum vdda vdda sg13_lv_pmos w=2u l=0.26u
xsumout nramp sum vdda vdda sg13_lv_pmos w=2u l=0.26u
* each ramp sinks five times the diode's current, the replica half of it
xrampdio nramp nramp vss vss sg13_lv_nmos w=1u l=0.26u m=2
* the sinks' drains swing 0.9 v at each pulse and kicked nramp up 60 mv through their gates,
* which ran the ramps 1.5 times faster than the replica; 2 pf holds that to 5 to 7 mv
xrampcap nramp vss cap_cmim w=36.5u l=36.5u

* up, long ramp
xulpre ulramp up vdda vdda sg13_lv_pmos w=1u l=0.13u
xulsw ulramp up ulfoot vss sg13_lv_nmos w=2u l=0.13u
xulsink ulfoot nramp vss vss sg13_lv_nmos w=1u l=0.26u m=10
xulcap ulramp vss cap_cmim w=3.8u l=3.8u
xuldet ultrip ulramp vdda vss sg13g2_inv_1

* up, short ramp
xuspre usramp up vdda vdda sg13_lv_pmos w=1u l=0.13u
xussw usramp up usfoot vss sg13_lv_nmos w=2u l=0.13u
xussink usfoot nramp vss vss sg13_lv_nmos w=1u l=0.26u m=10
xusdet ustrip usramp vdda vss sg13g2_inv_1

* dn, long ramp
xdlpre dlramp dn vdda vdda sg13_lv_pmos w=1u l=0.13u
xdlsw dlramp dn dlfoot vss sg13_lv_nmos w=2u l=0.13u
xdlsink dlfoot nramp vss vss sg13_lv_nmos w=1u l=0.26u m=10
xdlcap dlramp vss cap_cmim w=3.8u l=3.8u
xdldet dltrip dlramp vdda vss sg13g2_inv_1

* dn, short ramp
xdspre dsramp dn vdda vdda sg13_lv_pmos w=1u l=0.13u
xdssw dsramp dn dsfoot vss sg13_lv_nmos w=2u l=0.13u
xdssink dsfoot nramp vss vss sg13_lv_nmos w=1u l=0.26u m=10
xdsdet dstrip dsramp vdda vss sg13g2_inv_1

* arbiters
* a nand latch in place of a flop, since a flop's setup time would not cancel
* up leads: up's long ramp against dn's short one
xaul upwin ultrip upwinx vdda vss sg13g2_nand2_1
xads upwinx dstrip upwin vdda vss sg13g2_nand2_1
* dn leads
xadl dnwin dltrip dnwinx vdda vss sg13g2_nand2_1
xaus dnwinx ustrip dnwin vdda vss sg13g2_nand2_1
* loses load the latch as the winners do
xseen seen upwin dnwin vdda vss sg13g2_nand2_1
xbalance balance upwinx dnwinx vdda vss sg13g2_nand2_1

* sticky flag over one ref4 period
* cleared by a pulse of one delay cell after ref4 falls, once the output flop has taken it
xref4 ref4 ref4a vddd vdda vss lshift
xref4inv ref4b ref4a vdda vss sg13g2_inv_1
xref4dly ref4d ref4a vdda vss sg13g2_dlygate4sd3_1
xclear clearb ref4b ref4d vdda vss sg13g2_nand2_1
xsticky sticky stickyb seen vdda clearb vdda vss sg13g2_dfrbp_1

* output on ref4 falling
xhold held heldb ref4b sticky vdda vdda vss sg13g2_dfrbp_1
xout wide heldb vddd vss sg13g2_inv_1

* replica timing
* ref8 is high for exactly one ref4 period, whatever ref4's duty cycle
xref8 ref8 ref8b ref4a ref8b vdda vdda vss sg13g2_dfrbp_1
* precharged in the second half of ref8's low phase, held in the first for the update
xprecharge prechargeb ref8b ref4b vdda vss sg13g2_nand2_1
* a tenth of a ramp's current into ct, so ct / 10 sets the time base
xrpre rramp prechargeb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xrsw rramp ref8 rfoot vss sg13_lv_nmos w=0.2u l=0.13u
xrsink rfoot nramp vss vss sg13_lv_nmos w=1u l=0.26u
xrcap rramp vss cap_cmim w=13u l=13u

* target, half of vdda where the ramp inverters trip
xtargettop vdda target vss rppd w=0.5u l=288u
xtargetbot target vss vss rppd w=0.5u l=288u
xtargetcap target vss cap_cmim w=8u l=8u

* update pulse after ref8 falls
* the loop moves only on ref4 edges, so vtrim holds while the reference is lost
xref8dly1 ref8d1 ref8 vdda vss sg13g2_dlygate4sd3_1
xref8dly2 ref8d2 ref8d1 vdda vss sg13g2_dlygate4sd3_1
xref8dly3 ref8d ref8d2 vdda vss sg13g2_dlygate4sd3_1
xupdate update ref8b ref8d vdda vss sg13g2_and2_1

* update transconductor into the hold capacitor
* the switching kicks are a fixed charge an update, so a high gain over a large hold capacitor
* keeps the offset they leave small
xotail otail ibias vss vss sg13_lv_nmos w=1u l=0.26u m=16
xoen ocommon update otail vss sg13_lv_nmos w=4u l=0.13u
* wide pair, so that it still sinks the tail with vtrim high and the target at 0.71 v (slow)
xoinp omirror rramp ocommon vss sg13_lv_nmos w=4u l=0.5u
xoinn oleft target ocommon vss sg13_lv_nmos w=4u l=0.5u
* the pair is cut from vtrim between pulses, since ocommon follows rramp up in the precharge
* and leaked into vtrim through xoinn
xosw vtrim update oleft vss sg13_lv_nmos w=1u l=0.13u
* small mirror, held off between pulses so that it stops with the pair
xomirror omirror omirror vdda vdda sg13_lv_pmos w=1u l=0.26u
xoout vtrim omirror vdda vdda sg13_lv_pmos w=1u l=0.26u
xooff omirror update vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xtrimcap vtrim vss cap_cmim w=24u l=24u
.ends window
