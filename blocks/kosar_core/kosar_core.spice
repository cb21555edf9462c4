.subckt kosar_core VINP VINN VREF VCM CLK EN SMP CONV SPD
+ LVL9 LVL8 LVL7 LVL6 LVL5 LVL4 LVL3 LVL2 LVL1 LVL0
+ MID9 MID8 MID7 MID6 MID5 MID4 MID3 MID2 MID1 MID0
+ OUTP OUTN VDD VDDD VSS

* LEVEL SHIFTERS
* The controller, CLK and EN are on VDDD, so every one of their nets that reaches a VDD gate is shifted
* first: at VDDD on a VDD gate the PMOS would sit at VSG = VDD - VDDD, 0.51 V at 0.81 and 1.32 V, and conduct.
* The shifters make SMPB and the complements on VDD. Shifted nets carry a _buf suffix, since ngspice folds
* case and would join them to the ports.
xls_clk CLK clk_buf clk_n VDDD VDD VSS level_shift
xdclk clk_late clk_buf VDD VSS sg13g2_dlygate4sd1_1
xls_en EN en_buf en_n VDDD VDD VSS level_shift
* SMP and SMPB drive the trim switches and the join logic, and SMPB the samplers' PMOS halves, through
* buffers of drive 2. The samplers' SMP passes an AND of drive 2 with EN (below), so that every copy
* follows the shifter by two stages and they stay aligned.
xls_smp SMP smp_s smpb_s VDDD VDD VSS level_shift
xbsmp smp_buf smp_s VDD VSS sg13g2_buf_2
xbsmpb smpb smpb_s VDD VSS sg13g2_buf_2
xls_conv CONV conv_buf conv_n VDDD VDD VSS level_shift
xls_spd SPD spd_buf spd_n VDDD VDD VSS level_shift
* The trim plates join their bits only after three delay gates, about 1 ns, when the sampler is
* open; the join ends as soon as SMP rises. The samplers' gates reach VNEG through a stack of
* narrow devices and fall about 0.6 ns after SMP, so two gates left the join 50 ps behind them.
xdsmp1 smp_late1 smp_buf VDD VSS sg13g2_dlygate4sd3_1
xdsmp2 smp_late2 smp_late1 VDD VSS sg13g2_dlygate4sd3_1
xdsmp3 smp_late smp_late2 VDD VSS sg13g2_dlygate4sd3_1
xnjoin join smp_buf smp_late VDD VSS sg13g2_nor2_1
xijoin joinb join VDD VSS sg13g2_inv_1
* The trim plates return to the input only after SMP has been high for the same three delay gates,
* so the join is open first. Switched by SMP itself, the input switch closed within tens of
* picoseconds of the join opening, and the bit's driver could reach the input.
xatrack track smp_buf smp_late VDD VSS sg13g2_and2_1
xntrack trackb smp_buf smp_late VDD VSS sg13g2_nand2_1
* A driver sends its plate to VCM while MID and PH1 are both high. PH1 must therefore rise after MID has
* fallen from the last move and before LVL moves. MID comes from the controller through its shifter, PH1
* from CLK through its shifter, a short delay gate and phase_gen, and LVL through its shifter and lvl_delay,
* so PH1 sits inside the window at every corner. lvl_delay's long-channel inverter follows the corners as
* the kit's delay gates do, at 1.2 to 1.4 times the delay of three of them, with six devices in place of 24.
* With LVL one gate behind MID and CLK straight into phase_gen, the new rail device turned on for a few
* hundred picoseconds at each two-step move, and VREF and VCM paid for the glitch; the shifters moved PH1
* and MID apart again (note on the two-step order).
xls_lvl9 LVL9 lvl_s9 lvl_n9 VDDD VDD VSS level_shift
xdlvl9 lvl_s9 lvl_buf9 VDD VSS lvl_delay
xilvl9 lvlb9 lvl_buf9 VDD VSS sg13g2_inv_1
xls_mid9 MID9 mid_buf9 mid_n9 VDDD VDD VSS level_shift
xls_lvl8 LVL8 lvl_s8 lvl_n8 VDDD VDD VSS level_shift
xdlvl8 lvl_s8 lvl_buf8 VDD VSS lvl_delay
xilvl8 lvlb8 lvl_buf8 VDD VSS sg13g2_inv_1
xls_mid8 MID8 mid_buf8 mid_n8 VDDD VDD VSS level_shift
xls_lvl7 LVL7 lvl_s7 lvl_n7 VDDD VDD VSS level_shift
xdlvl7 lvl_s7 lvl_buf7 VDD VSS lvl_delay
xilvl7 lvlb7 lvl_buf7 VDD VSS sg13g2_inv_1
xls_mid7 MID7 mid_buf7 mid_n7 VDDD VDD VSS level_shift
xls_lvl6 LVL6 lvl_s6 lvl_n6 VDDD VDD VSS level_shift
xdlvl6 lvl_s6 lvl_buf6 VDD VSS lvl_delay
xilvl6 lvlb6 lvl_buf6 VDD VSS sg13g2_inv_1
xls_mid6 MID6 mid_buf6 mid_n6 VDDD VDD VSS level_shift
xls_lvl5 LVL5 lvl_s5 lvl_n5 VDDD VDD VSS level_shift
xdlvl5 lvl_s5 lvl_buf5 VDD VSS lvl_delay
xilvl5 lvlb5 lvl_buf5 VDD VSS sg13g2_inv_1
xls_mid5 MID5 mid_buf5 mid_n5 VDDD VDD VSS level_shift
xls_lvl4 LVL4 lvl_s4 lvl_n4 VDDD VDD VSS level_shift
xdlvl4 lvl_s4 lvl_buf4 VDD VSS lvl_delay
xilvl4 lvlb4 lvl_buf4 VDD VSS sg13g2_inv_1
xls_mid4 MID4 mid_buf4 mid_n4 VDDD VDD VSS level_shift
xls_lvl3 LVL3 lvl_s3 lvl_n3 VDDD VDD VSS level_shift
xdlvl3 lvl_s3 lvl_buf3 VDD VSS lvl_delay
xilvl3 lvlb3 lvl_buf3 VDD VSS sg13g2_inv_1
xls_mid3 MID3 mid_buf3 mid_n3 VDDD VDD VSS level_shift
xls_lvl2 LVL2 lvl_s2 lvl_n2 VDDD VDD VSS level_shift
xdlvl2 lvl_s2 lvl_buf2 VDD VSS lvl_delay
xilvl2 lvlb2 lvl_buf2 VDD VSS sg13g2_inv_1
xls_mid2 MID2 mid_buf2 mid_n2 VDDD VDD VSS level_shift
xls_lvl1 LVL1 lvl_s1 lvl_n1 VDDD VDD VSS level_shift
xdlvl1 lvl_s1 lvl_buf1 VDD VSS lvl_delay
xilvl1 lvlb1 lvl_buf1 VDD VSS sg13g2_inv_1
xls_mid1 MID1 mid_buf1 mid_n1 VDDD VDD VSS level_shift
xls_lvl0 LVL0 lvl_s0 lvl_n0 VDDD VDD VSS level_shift
xdlvl0 lvl_s0 lvl_buf0 VDD VSS lvl_delay
xilvl0 lvlb0 lvl_buf0 VDD VSS sg13g2_inv_1
xls_mid0 MID0 mid_buf0 mid_n0 VDDD VDD VSS level_shift

* PHASES
xphase clk_late conv_buf spd_buf clkc ph1 VDD VSS phase_gen

* SAMPLERS
* In hold their NMOS gates sit on VNEG, below VSS, so that the top-side device stays off when the
* input swings to the other end of the range.
* The controller holds SMP high through power-down, and a bootstrap that tracks from power-up has never
* had its capacitor charged. The samplers therefore take SMP with EN: while EN is low their capacitors
* charge from the supplies and the plates follow the input through the PMOS halves, and EN's rising edge
* starts the bootstrap as a rising SMP would.
xsmpen smp_en smp_s en_buf VDD VSS sg13g2_and2_2
xsamp_p VINP top_p smp_en smpb vneg VDD VSS sampler
xsamp_n VINN top_n smp_en smpb vneg VDD VSS sampler
xpump clk_buf spd_buf en_buf vneg VDD VSS neg_pump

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
* The decisions reach the controller through buffers on VDDD. Their inputs swing to VDD, which leaves
* the PMOS off at VSG below zero, and no device passes 1.32 V.
xboutp OUTP outp_raw VDDD VSS sg13g2_buf_1
xboutn OUTN outn_raw VDDD VSS sg13g2_buf_1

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
xwclk clk_buf VSS cparasitic c=10f
xwen en_buf VSS cparasitic c=5f
xwvneg vneg VSS cparasitic c=10f
xwclkc clkc VSS cparasitic c=15f
xwph1 ph1 VSS cparasitic c=30f
xwsmp smp_buf VSS cparasitic c=10f
xwsmpen smp_en VSS cparasitic c=10f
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
