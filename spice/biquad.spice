* The output of each OTA (v1_ota, vout_ota) and the node it drives (v1, vout)
* are separate ports, so that the loop bench can break each loop at the OTA
* output. The top level joins each pair into one net.

.subckt biquad vdd_ota1 vdd_ota2 vdd_sw vss vin vcm vgnd v1 v1_ota vout vout_ota
+ a1 a2 ib1 ib2 il1 il2 on on_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b
+ hv hv_b hm hm_b tie tie_b hl hl_b

* AMPLIFIERS
xota1 vdd_ota1 vss vgnd a1 v1_ota ib1 on on_b ota
xota2 vdd_ota2 vss vgnd a2 vout_ota ib2 on on_b ota

* CAPACITORS
xcap ca_t ca_b cb_t cb_b c1_t c1_b c2_t c2_b c3_t c3_b c4_t c4_b caparray

* FIRST INTEGRATOR HOLD SWITCHES
* At RELEASE the output plate is joined to the OTA output through the limiter,
* which passes about 100 nA either way while the OTA slews to it, so the
* virtual ground dips by less than 0.25 V and its charge stays put. The main
* tgates close at RUN entry and open a period before hv at power-down. The
* limiter (hl) follows the virtual-ground switch (hv) by a gap on both edges,
* so the charge its gates take from the plate moves the floating pair only.
* The hold switch has no dummy on the plate, whose junction leaks the held
* charge in power-down.
xhv1 ca_t a1 hv hv_b vss holdswitch
xlim1 ca_b v1 il1 ib1 hl hl_b vdd_sw vss limiter
xhm1_1 v1 ca_b hm hm_b vdd_sw vss tgate
xhm1_2 v1 ca_b hm hm_b vdd_sw vss tgate
xhm1_3 v1 ca_b hm hm_b vdd_sw vss tgate
xhm1_4 v1 ca_b hm hm_b vdd_sw vss tgate
xhm1_5 v1 ca_b hm hm_b vdd_sw vss tgate
xhm1_6 v1 ca_b hm hm_b vdd_sw vss tgate
xhm1_7 v1 ca_b hm hm_b vdd_sw vss tgate
xhm1_8 v1 ca_b hm hm_b vdd_sw vss tgate

* SECOND INTEGRATOR HOLD SWITCHES
xhv2 cb_t a2 hv hv_b vss holdswitch
xlim2 cb_b vout il2 ib2 hl hl_b vdd_sw vss limiter
xhm2_1 vout cb_b hm hm_b vdd_sw vss tgate
xhm2_2 vout cb_b hm hm_b vdd_sw vss tgate
xhm2_3 vout cb_b hm hm_b vdd_sw vss tgate
xhm2_4 vout cb_b hm hm_b vdd_sw vss tgate
xhm2_5 vout cb_b hm hm_b vdd_sw vss tgate
xhm2_6 vout cb_b hm hm_b vdd_sw vss tgate
xhm2_7 vout cb_b hm hm_b vdd_sw vss tgate
xhm2_8 vout cb_b hm hm_b vdd_sw vss tgate

* FOLLOWERS AND TIES
xfol1 v1 a1 fol fol_b vdd_sw vss tgate
xfol2 vout a2 fol fol_b vdd_sw vss tgate
xtie_v1 v1 vcm tie tie_b vdd_sw vss tieswitch
xtie_a1 a1 vcm tie tie_b vdd_sw vss tieswitch
xtie_vout vout vcm tie tie_b vdd_sw vss tieswitch
xtie_a2 a2 vcm tie tie_b vdd_sw vss tieswitch

* INPUT CAPACITOR C1
xc1_in vin c1_b p1 p1_b vdd_sw vss tgate
xc1_cm vcm c1_b p2 p2_b vdd_sw vss tgate
xc1_a c1_t a1 p1e p1e_b vss nswitch
xc1_g c1_t vgnd p2e p2e_b vss nswitch

* FEEDBACK CAPACITOR C2
xc2_out vout c2_b p2 p2_b vdd_sw vss tgate
xc2_cm vcm c2_b p1 p1_b vdd_sw vss tgate
xc2_g c2_t vgnd p2e p2e_b vss nswitch
xc2_a c2_t a1 p1e p1e_b vss nswitch

* COUPLING CAPACITOR C3
xc3_cm vcm c3_b p1 p1_b vdd_sw vss tgate
xc3_v1 v1 c3_b p2 p2_b vdd_sw vss tgate
xc3_g c3_t vgnd p1e p1e_b vss nswitch
xc3_a c3_t a2 p2e p2e_b vss nswitch

* DAMPING CAPACITOR C4
xc4_cm vcm c4_b p1 p1_b vdd_sw vss tgate
xc4_out vout c4_b p2 p2_b vdd_sw vss tgate
xc4_g c4_t vgnd p1e p1e_b vss nswitch
xc4_a c4_t a2 p2e p2e_b vss nswitch

* WIRE LOADS
* Plate estimates are the bottom plate's metal3 and the top plate's wiring to
* substrate, from the capacitor array's unit drawing.
cwire_ca_b ca_b vss 42f
cwire_cb_b cb_b vss 42f
cwire_c1_b c1_b vss 3.7f
cwire_c2_b c2_b vss 3.7f
cwire_c3_b c3_b vss 11.8f
cwire_c4_b c4_b vss 9.1f
cwire_ca_t ca_t vss 2.5f
cwire_cb_t cb_t vss 2.5f
cwire_c1_t c1_t vss 1.1f
cwire_c2_t c2_t vss 1.1f
cwire_c3_t c3_t vss 1.4f
cwire_c4_t c4_t vss 1.3f
cwire_a1 a1 vss 10f
cwire_a2 a2 vss 10f
cwire_v1 v1 vss 20f
cwire_vout vout vss 20f
cwire_vgnd vgnd vss 30f
.ends biquad
