* reference current and mid-rail for every block
.subckt bias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda vss

* enable at vdda level
xshift en ena vddd vdda vss lshift
xinvn enb ena vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp enb ena vdda vdda sg13_lv_pmos w=1u l=0.13u

* half-supply divider
* equal geometry top and bottom so the ratio holds over the rppd corners
xdivtop vdda vhalf vss rppd w=1u l=388u
xdivbot vhalf divfoot vss rppd w=1u l=388u
* switch kept wide so its resistance stays below 0.1 % of the lower leg
xdivsw divfoot ena vss vss sg13_lv_nmos w=10u l=0.13u
* small, so the reference settles with the supply in about 40 ns
xhalfcap vhalf vss cap_cmim w=10u l=10u

* preset divider
* 0.4225 of vdda puts vmid at the control window's frequency centre (0.63 V at tt), where the
* tuning curve's compression leaves equal frequency either side
xmidtop vdda vmidref vss rppd w=1u l=410u
xmidbot vmidref divfoot vss rppd w=1u l=300u
xmidrefcap vmidref vss cap_cmim w=10u l=10u

* amplifier bias branch
* the amplifiers take their tail from this resistor, so the reference loop has no zero-current state
xbiasres vdda biasin vss rppd w=0.5u l=442u
xbiassw biasin ena nbias vss sg13_lv_nmos w=1u l=0.13u
* gmid_nmos l 0.5 gm_id 16
xbiasdio nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u
xbiasoff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference loop amplifier
* output taken on the vhalf side, so vres rising lifts pgate and closes the loop negatively
* gmid_nmos l 0.5 gm_id 16
xrefinp reftail nbias vss vss sg13_lv_nmos w=2u l=0.5u m=2
xrefina pgate vhalf reftail vss sg13_lv_nmos w=2u l=0.5u
xrefinb refdio vres reftail vss sg13_lv_nmos w=2u l=0.5u
* gmid_pmos l 0.5 gm_id 10
xrefldb refdio refdio vdda vdda sg13_lv_pmos w=2u l=0.5u
xreflda pgate refdio vdda vdda sg13_lv_pmos w=2u l=0.5u
* dominant pole on the mirror gate line, returned to vdda for supply rejection
xrefcomp vdda pgate cap_cmim w=58u l=58u
xrefoff pgate ena vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* start-up assist
* the amplifier alone slews the mirror gate line for about 400 ns, so a pull-down acts while
* vres is under about 0.4 V and lets go well before the loop settles
xstartp starting vres vdda vdda sg13_lv_pmos w=0.5u l=2u
xstartn starting vres vss vss sg13_lv_nmos w=2u l=0.13u
xstartpull pgate starting startfoot vss sg13_lv_nmos w=1u l=0.13u
xstarten startfoot ena vss vss sg13_lv_nmos w=1u l=0.13u

* reference current, vhalf across rppd
* 20 ua at tt, so 37.5 kohm
xrefres vres vss vss rppd w=1u l=145u
* unit source of 20 ua, gmid_pmos l 0.5 gm_id 10
xrefsrc vres pgate vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2

* outputs, five units for 100 ua and three for 60 ua
xoutvco ib_vco pgate vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=5
xoutbuf ib_buf pgate vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=5
xoutout ib_out pgate vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=5
xoutdiv1 ib_div1 pgate vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=5
xoutdiv2 ib_div2 pgate vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=3
xoutc2c ib_c2c pgate vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=5
xoutcp ib_cp pgate vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=5
xoutwin ib_win pgate vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=5

* vmid buffer, first stage
* output taken on the vmidref side, so vmid rising turns the output device down
* gmid_nmos l 0.5 gm_id 16
xmidtailp midtail nbias vss vss sg13_lv_nmos w=2u l=0.5u m=2
xmidina midstage vmidref midtail vss sg13_lv_nmos w=2u l=0.5u
xmidinb middio vmid midtail vss sg13_lv_nmos w=2u l=0.5u
* gmid_pmos l 0.5 gm_id 10
xmidldb middio middio vdda vdda sg13_lv_pmos w=2u l=0.5u
xmidlda midstage middio vdda vdda sg13_lv_pmos w=2u l=0.5u
xmidoff midstage ena vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* vmid buffer, output stage
* twelve first-stage load units over twelve bias units, 60 ua with no systematic offset
* sinks at most 60 ua, enough for the preset from either rail
xmidsrc vmid midstage vdda vdda sg13_lv_pmos w=2u l=0.5u m=12
xmidsink vmid nbias vss vss sg13_lv_nmos w=2u l=0.5u m=12
xmidzero midstage midcomp vss rppd w=0.5u l=6u
xmidcomp midcomp vmid cap_cmim w=36u l=36u
.ends bias
