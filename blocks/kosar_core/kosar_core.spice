.subckt kosar_core VINP VINN VREF VCM CLK EN SMP CONV SPD
+ LVL9 LVL8 LVL7 LVL6 LVL5 LVL4 LVL3 LVL2 LVL1 LVL0
+ MID9 MID8 MID7 MID6 MID5 MID4 MID3 MID2 MID1 MID0
+ OUTP OUTN VDD VSS

* CONTROLLER OUTPUT BUFFERS
* The inverters make the n-side levels and SMPB, one gate delay off the true outputs. Buffered nets
* carry a _buf suffix, since ngspice folds case and would join them to the ports.
* LVL goes through a delay gate, about 0.35 ns at typical, so that MID has selected VCM in every
* driver before its level moves. With a plain buffer the new rail device turned on for a few hundred
* picoseconds at each two-step move, and VREF and VCM paid for the glitch.
xbsmp smp_buf SMP VDD VSS sg13g2_buf_2
xismp smpb SMP VDD VSS sg13g2_inv_2
xbconv conv_buf CONV VDD VSS sg13g2_buf_1
xbspd spd_buf SPD VDD VSS sg13g2_buf_1
* The trim plates join their bits only after three delay gates, about 1 ns, when the sampler is
* open; the join ends as soon as SMP rises. The samplers' gates reach VNEG through a stack of
* narrow devices and fall about 0.6 ns after SMP, so two gates left the join 50 ps behind them.
xdsmp1 smp_late1 SMP VDD VSS sg13g2_dlygate4sd3_1
xdsmp2 smp_late2 smp_late1 VDD VSS sg13g2_dlygate4sd3_1
xdsmp3 smp_late smp_late2 VDD VSS sg13g2_dlygate4sd3_1
xnjoin join SMP smp_late VDD VSS sg13g2_nor2_1
xijoin joinb join VDD VSS sg13g2_inv_1
* The trim plates return to the input only after SMP has been high for the same three delay gates,
* so the join is open first. Switched by SMP itself, the input switch closed within tens of
* picoseconds of the join opening, and the bit's driver could reach the input.
xatrack track SMP smp_late VDD VSS sg13g2_and2_1
xntrack trackb SMP smp_late VDD VSS sg13g2_nand2_1
xdlvl9 lvl_buf9 LVL9 VDD VSS sg13g2_dlygate4sd3_1
xilvl9 lvlb9 lvl_buf9 VDD VSS sg13g2_inv_1
xbmid9 mid_buf9 MID9 VDD VSS sg13g2_buf_1
xdlvl8 lvl_buf8 LVL8 VDD VSS sg13g2_dlygate4sd3_1
xilvl8 lvlb8 lvl_buf8 VDD VSS sg13g2_inv_1
xbmid8 mid_buf8 MID8 VDD VSS sg13g2_buf_1
xdlvl7 lvl_buf7 LVL7 VDD VSS sg13g2_dlygate4sd3_1
xilvl7 lvlb7 lvl_buf7 VDD VSS sg13g2_inv_1
xbmid7 mid_buf7 MID7 VDD VSS sg13g2_buf_1
xdlvl6 lvl_buf6 LVL6 VDD VSS sg13g2_dlygate4sd3_1
xilvl6 lvlb6 lvl_buf6 VDD VSS sg13g2_inv_1
xbmid6 mid_buf6 MID6 VDD VSS sg13g2_buf_1
xdlvl5 lvl_buf5 LVL5 VDD VSS sg13g2_dlygate4sd3_1
xilvl5 lvlb5 lvl_buf5 VDD VSS sg13g2_inv_1
xbmid5 mid_buf5 MID5 VDD VSS sg13g2_buf_1
xdlvl4 lvl_buf4 LVL4 VDD VSS sg13g2_dlygate4sd3_1
xilvl4 lvlb4 lvl_buf4 VDD VSS sg13g2_inv_1
xbmid4 mid_buf4 MID4 VDD VSS sg13g2_buf_1
xdlvl3 lvl_buf3 LVL3 VDD VSS sg13g2_dlygate4sd3_1
xilvl3 lvlb3 lvl_buf3 VDD VSS sg13g2_inv_1
xbmid3 mid_buf3 MID3 VDD VSS sg13g2_buf_1
xdlvl2 lvl_buf2 LVL2 VDD VSS sg13g2_dlygate4sd3_1
xilvl2 lvlb2 lvl_buf2 VDD VSS sg13g2_inv_1
xbmid2 mid_buf2 MID2 VDD VSS sg13g2_buf_1
xdlvl1 lvl_buf1 LVL1 VDD VSS sg13g2_dlygate4sd3_1
xilvl1 lvlb1 lvl_buf1 VDD VSS sg13g2_inv_1
xbmid1 mid_buf1 MID1 VDD VSS sg13g2_buf_1
xdlvl0 lvl_buf0 LVL0 VDD VSS sg13g2_dlygate4sd3_1
xilvl0 lvlb0 lvl_buf0 VDD VSS sg13g2_inv_1
xbmid0 mid_buf0 MID0 VDD VSS sg13g2_buf_1

* PHASES
xphase CLK conv_buf spd_buf clkc ph1 VDD VSS phase_gen

* SAMPLERS
* In hold their NMOS gates sit on VNEG, below VSS, so that the top-side device stays off when the
* input swings to the other end of the range.
xsamp_p VINP top_p smp_buf smpb vneg VDD VSS sampler
xsamp_n VINN top_n smp_buf smpb vneg VDD VSS sampler
xpump CLK spd_buf EN vneg VDD VSS neg_pump

* ARRAYS
xdac_p top_p bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd bpt8 bpt7 VSS cdac
xdac_n top_n bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd bnt8 bnt7 VSS cdac

* GAIN TRIM
* Two units of C8 and two of C7 a side follow the input while sampling and join their bit after.
* They leave the sampled charge, which takes out the gain error of the extracted array's 25 fF
* from TOP to the substrate together with the sampler, comparator and wiring.
xtrim_p8 VINP bpt8 bp8 track trackb join joinb VDD VSS trim_switch
xtrim_p7 VINP bpt7 bp7 track trackb join joinb VDD VSS trim_switch
xtrim_n8 VINN bnt8 bn8 track trackb join joinb VDD VSS trim_switch
xtrim_n7 VINN bnt7 bn7 track trackb join joinb VDD VSS trim_switch

* P-SIDE DRIVERS
xdrv_p8 lvl_buf8 mid_buf8 ph1 bp8 VREF VCM VDD VSS bp_driver
xdrv_p7 lvl_buf7 mid_buf7 ph1 bp7 VREF VCM VDD VSS bp_driver
xdrv_p6 lvl_buf6 mid_buf6 ph1 bp6 VREF VCM VDD VSS bp_driver
xdrv_p5 lvl_buf5 mid_buf5 ph1 bp5 VREF VCM VDD VSS bp_driver
xdrv_p4 lvl_buf4 mid_buf4 ph1 bp4 VREF VCM VDD VSS bp_driver
xdrv_p3 lvl_buf3 mid_buf3 ph1 bp3 VREF VCM VDD VSS bp_driver
xdrv_p2 lvl_buf2 mid_buf2 ph1 bp2 VREF VCM VDD VSS bp_driver
xdrv_p1 lvl_buf1 mid_buf1 ph1 bp1 VREF VCM VDD VSS bp_driver
xdrv_p0 lvl_buf0 mid_buf0 ph1 bp0 VREF VCM VDD VSS bp_driver
* CD sits at VCM for as long as MID9 is high, so its driver takes PH1 tied high.
xdrv_pd lvl_buf9 mid_buf9 VDD bpd VREF VCM VDD VSS bp_driver

* N-SIDE DRIVERS
xdrv_n8 lvlb8 mid_buf8 ph1 bn8 VREF VCM VDD VSS bp_driver
xdrv_n7 lvlb7 mid_buf7 ph1 bn7 VREF VCM VDD VSS bp_driver
xdrv_n6 lvlb6 mid_buf6 ph1 bn6 VREF VCM VDD VSS bp_driver
xdrv_n5 lvlb5 mid_buf5 ph1 bn5 VREF VCM VDD VSS bp_driver
xdrv_n4 lvlb4 mid_buf4 ph1 bn4 VREF VCM VDD VSS bp_driver
xdrv_n3 lvlb3 mid_buf3 ph1 bn3 VREF VCM VDD VSS bp_driver
xdrv_n2 lvlb2 mid_buf2 ph1 bn2 VREF VCM VDD VSS bp_driver
xdrv_n1 lvlb1 mid_buf1 ph1 bn1 VREF VCM VDD VSS bp_driver
xdrv_n0 lvlb0 mid_buf0 ph1 bn0 VREF VCM VDD VSS bp_driver
xdrv_nd lvlb9 mid_buf9 VDD bnd VREF VCM VDD VSS bp_driver

* COMPARATOR
xcomp top_p top_n clkc outp_raw outn_raw VDD VSS comparator
xboutp OUTP outp_raw VDD VSS sg13g2_buf_1
xboutn OUTN outn_raw VDD VSS sg13g2_buf_1

* WIRE LOADS, ESTIMATED
* The arrays and drivers are simulated from their extracted layouts, which hold the buses over the array.
* What stays is the wiring between blocks: array to sampler and comparator, driver to array edge.
xwtop_p top_p VSS cparasitic c=1f
xwtop_n top_n VSS cparasitic c=1f
xwbp8 bp8 VSS cparasitic c=3f
xwbn8 bn8 VSS cparasitic c=3f
xwbp7 bp7 VSS cparasitic c=3f
xwbn7 bn7 VSS cparasitic c=3f
xwbp6 bp6 VSS cparasitic c=2f
xwbn6 bn6 VSS cparasitic c=2f
xwbp5 bp5 VSS cparasitic c=2f
xwbn5 bn5 VSS cparasitic c=2f
xwbp4 bp4 VSS cparasitic c=2f
xwbn4 bn4 VSS cparasitic c=2f
xwbp3 bp3 VSS cparasitic c=2f
xwbn3 bn3 VSS cparasitic c=2f
xwbp2 bp2 VSS cparasitic c=2f
xwbn2 bn2 VSS cparasitic c=2f
xwbp1 bp1 VSS cparasitic c=2f
xwbn1 bn1 VSS cparasitic c=2f
xwbp0 bp0 VSS cparasitic c=2f
xwbn0 bn0 VSS cparasitic c=2f
xwbpd bpd VSS cparasitic c=2f
xwbnd bnd VSS cparasitic c=2f
* clocks and control
xwclk CLK VSS cparasitic c=10f
xwen EN VSS cparasitic c=5f
xwvneg vneg VSS cparasitic c=10f
xwclkc clkc VSS cparasitic c=15f
xwph1 ph1 VSS cparasitic c=30f
xwsmp smp_buf VSS cparasitic c=10f
xwsmpb smpb VSS cparasitic c=10f
xwtrack track VSS cparasitic c=4f
xwtrackb trackb VSS cparasitic c=4f
xwjoin join VSS cparasitic c=4f
xwjoinb joinb VSS cparasitic c=4f
xwlvl9 lvl_buf9 VSS cparasitic c=4f
xwlvlb9 lvlb9 VSS cparasitic c=4f
xwmid9 mid_buf9 VSS cparasitic c=6f
xwlvl8 lvl_buf8 VSS cparasitic c=4f
xwlvlb8 lvlb8 VSS cparasitic c=4f
xwmid8 mid_buf8 VSS cparasitic c=6f
xwlvl7 lvl_buf7 VSS cparasitic c=4f
xwlvlb7 lvlb7 VSS cparasitic c=4f
xwmid7 mid_buf7 VSS cparasitic c=6f
xwlvl6 lvl_buf6 VSS cparasitic c=4f
xwlvlb6 lvlb6 VSS cparasitic c=4f
xwmid6 mid_buf6 VSS cparasitic c=6f
xwlvl5 lvl_buf5 VSS cparasitic c=4f
xwlvlb5 lvlb5 VSS cparasitic c=4f
xwmid5 mid_buf5 VSS cparasitic c=6f
xwlvl4 lvl_buf4 VSS cparasitic c=4f
xwlvlb4 lvlb4 VSS cparasitic c=4f
xwmid4 mid_buf4 VSS cparasitic c=6f
xwlvl3 lvl_buf3 VSS cparasitic c=4f
xwlvlb3 lvlb3 VSS cparasitic c=4f
xwmid3 mid_buf3 VSS cparasitic c=6f
xwlvl2 lvl_buf2 VSS cparasitic c=4f
xwlvlb2 lvlb2 VSS cparasitic c=4f
xwmid2 mid_buf2 VSS cparasitic c=6f
xwlvl1 lvl_buf1 VSS cparasitic c=4f
xwlvlb1 lvlb1 VSS cparasitic c=4f
xwmid1 mid_buf1 VSS cparasitic c=6f
xwlvl0 lvl_buf0 VSS cparasitic c=4f
xwlvlb0 lvlb0 VSS cparasitic c=4f
xwmid0 mid_buf0 VSS cparasitic c=6f
.ends kosar_core
