.subckt addit_detector VDD VSS D1P D1N IREF EN ENB VB1 VB2 IBIN IBC IBO

* enable buffer
* ENB drives the power-down gates of every block (about 100 fF)
xmpb ENB EN VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmnb ENB EN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* the internal enable drives about 100 um of switch gates, so its inverter is as strong as the first
xmpe enable ENB VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmne enable ENB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u

* master gate line
* the reference keeps IREF live in sleep, so the line needs no switch of its own
* 40 um per 100 uA, so every sink of the line runs at twice its width's share of the reference
xmnref IREF IREF VSS VSS sg13_hv_nmos w=40u l=1u ng=2 as=12p ad=12p ps=81u pd=81u

* pmos gate line, pulled to VDD in sleep
xmnp pdrain IREF VSS VSS sg13_hv_nmos w=40u l=1u ng=2 as=12p ad=12p ps=81u pd=81u
xswp pgate enable pdrain VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=21u pd=21u
* 30 um per 100 uA keeps 0.2 V of headroom at slow and lets 100 uA pull the line down in 3 ns at wake-up
xmpref pgate pgate VDD VDD sg13_hv_pmos w=30u l=0.5u ng=1 as=9p ad=9p ps=60.6u pd=60.6u
xpup pgate enable VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* bias outputs
* 233 uA to the input tail, which drives d1 hard enough for the core with slow transistors hot
xmpin IBIN pgate VDD VDD sg13_hv_pmos w=70u l=0.5u ng=2 as=21p ad=21p ps=141u pd=141u
xmpc IBC pgate VDD VDD sg13_hv_pmos w=60u l=0.5u ng=2 as=18p ad=18p ps=121u pd=121u
xmpo IBO pgate VDD VDD sg13_hv_pmos w=30u l=0.5u ng=1 as=9p ad=9p ps=60.6u pd=60.6u

* follower base bias
* the drop across rbias holds the follower emitters near 0.3 V over temperature
xmpb1 bias_top pgate VDD VDD sg13_hv_pmos w=30u l=0.5u ng=1 as=9p ad=9p ps=60.6u pd=60.6u
* 100 uA charges the follower bases within 3 ns at wake-up; Nx=4 keeps the diode at the density of 25 uA in Nx=1
xrbias bias_top bias_mid VSS rppd w=1u l=13u b=0
xqbias bias_mid bias_mid VSS VSS npn13G2 Nx=4
xcbias bias_top VSS cap_cmim w=7u l=7u

* follower base networks
* the base resistors are as short as the replica's, because after wake-up Vos recovers from the
* replica's pull through these networks, which took 22 ns at slow with 7 um
xrbp bias_top basep VSS rhigh w=0.5u l=1.8u b=0
xrbn bias_top basen VSS rhigh w=0.5u l=1.8u b=0
xrbr bias_top baser VSS rhigh w=0.5u l=1.8u b=0
xcsp D1P basep cap_cmim w=5.2u l=5.2u
xcsn D1N basen cap_cmim w=5.2u l=5.2u
xctp basep VSS cap_cmim w=4.3u l=4.3u
xctn basen VSS cap_cmim w=4.3u l=4.3u
xctr baser VSS cap_cmim w=7.4u l=7.4u

* detector followers, peak held on each side
xqdp1 detcol basep holdp VSS npn13G2 Nx=2
xqdp2 detcol basep holdp VSS npn13G2 Nx=2
xqdn1 detcol basen holdn VSS npn13G2 Nx=2
xqdn2 detcol basen holdn VSS npn13G2 Nx=2
xchp holdp VSS cap_cmim w=14u l=14u
xchn holdn VSS cap_cmim w=14u l=14u

* replica follower
xqr1 repcol baser repemit VSS npn13G2 Nx=1
xqr2 repcol baser repemit VSS npn13G2 Nx=1

* amplitude current, averaged over both sides
* about a quarter of RE is rhigh, whose negative temperature coefficient raises the gain when hot, where
* the followers' peak shortfall and the replica's emitter resistance grow with VT
xrep holdp remid VSS rppd w=1u l=1.14u b=0
xren holdn remid VSS rppd w=1u l=1.14u b=0
xrhigh remid repemit VSS rhigh w=12u l=0.5u b=0

* collector loads and filter
* VB2 charges the core's b1 and b2 networks (2.5 kohm into 300 fF each), so R2 is about 0.5 kohm at 400 uA;
* at twice that resistance the networks' pole left a 3 ns tail on Vos
* R1 and RE are fitted to the core's null line, about 0.27 A + 15 mV, at the three corners
xr2 VDD detcol VSS rppd w=1u l=1.59u b=0
xr1 VDD repcol VSS rppd w=1u l=1.31u b=0
xc2 VDD detcol cap_cmim w=11u l=11u
xc1 VDD repcol cap_cmim w=15u l=15u
xrf2 detcol VB2 VSS rppd w=1u l=1.0u b=0
xrf1 repcol VB1 VSS rppd w=1u l=1.0u b=0
xcf2 VB2 VSS cap_cmim w=9.5u l=9.5u
xcf1 VB1 VSS cap_cmim w=9.5u l=9.5u

* follower sinks from the master line
* 200 uA a follower and 800 uA in the replica, whose VBE then moves by only a few mV as the RE current grows
xmsp sinkp IREF VSS VSS sg13_hv_nmos w=80u l=1u ng=2 as=24p ad=24p ps=164u pd=164u
xmsn sinkn IREF VSS VSS sg13_hv_nmos w=80u l=1u ng=2 as=24p ad=24p ps=164u pd=164u
xmsr sinkr IREF VSS VSS sg13_hv_nmos w=320u l=1u ng=4 as=96p ad=96p ps=656u pd=656u
xswsp holdp enable sinkp VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=6p ps=41u pd=41u
xswsn holdn enable sinkn VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=6p ps=41u pd=41u
xswsr repemit enable sinkr VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=12p ad=12p ps=81u pd=81u
.ends addit_detector
