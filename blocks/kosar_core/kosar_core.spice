.subckt kosar_core VINP VINN VREF VCM CLK SMP CONV SPD
+ LVL9 LVL8 LVL7 LVL6 LVL5 LVL4 LVL3 LVL2 LVL1 LVL0
+ MID9 MID8 MID7 MID6 MID5 MID4 MID3 MID2 MID1 MID0
+ OUTP OUTN VDD VSS

* CONTROLLER OUTPUT BUFFERS
* The inverters make the n-side levels and SMPB, one gate delay off the true outputs.
xbsmp smp SMP VDD VSS sg13g2_buf_2
xismp smpb SMP VDD VSS sg13g2_inv_2
xbconv conv CONV VDD VSS sg13g2_buf_1
xbspd spd SPD VDD VSS sg13g2_buf_1
xblvl9 lvl9 LVL9 VDD VSS sg13g2_buf_1
xilvl9 lvlb9 LVL9 VDD VSS sg13g2_inv_1
xbmid9 mid9 MID9 VDD VSS sg13g2_buf_1
xblvl8 lvl8 LVL8 VDD VSS sg13g2_buf_1
xilvl8 lvlb8 LVL8 VDD VSS sg13g2_inv_1
xbmid8 mid8 MID8 VDD VSS sg13g2_buf_1
xblvl7 lvl7 LVL7 VDD VSS sg13g2_buf_1
xilvl7 lvlb7 LVL7 VDD VSS sg13g2_inv_1
xbmid7 mid7 MID7 VDD VSS sg13g2_buf_1
xblvl6 lvl6 LVL6 VDD VSS sg13g2_buf_1
xilvl6 lvlb6 LVL6 VDD VSS sg13g2_inv_1
xbmid6 mid6 MID6 VDD VSS sg13g2_buf_1
xblvl5 lvl5 LVL5 VDD VSS sg13g2_buf_1
xilvl5 lvlb5 LVL5 VDD VSS sg13g2_inv_1
xbmid5 mid5 MID5 VDD VSS sg13g2_buf_1
xblvl4 lvl4 LVL4 VDD VSS sg13g2_buf_1
xilvl4 lvlb4 LVL4 VDD VSS sg13g2_inv_1
xbmid4 mid4 MID4 VDD VSS sg13g2_buf_1
xblvl3 lvl3 LVL3 VDD VSS sg13g2_buf_1
xilvl3 lvlb3 LVL3 VDD VSS sg13g2_inv_1
xbmid3 mid3 MID3 VDD VSS sg13g2_buf_1
xblvl2 lvl2 LVL2 VDD VSS sg13g2_buf_1
xilvl2 lvlb2 LVL2 VDD VSS sg13g2_inv_1
xbmid2 mid2 MID2 VDD VSS sg13g2_buf_1
xblvl1 lvl1 LVL1 VDD VSS sg13g2_buf_1
xilvl1 lvlb1 LVL1 VDD VSS sg13g2_inv_1
xbmid1 mid1 MID1 VDD VSS sg13g2_buf_1
xblvl0 lvl0 LVL0 VDD VSS sg13g2_buf_1
xilvl0 lvlb0 LVL0 VDD VSS sg13g2_inv_1
xbmid0 mid0 MID0 VDD VSS sg13g2_buf_1

* PHASES
xphase CLK conv spd clkc ph1 VDD VSS phase_gen

* SAMPLERS
xsamp_p VINP top_p smp smpb VDD VSS sampler
xsamp_n VINN top_n smp smpb VDD VSS sampler

* ARRAYS
xdac_p top_p bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd VSS cdac
xdac_n top_n bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd VSS cdac

* P-SIDE DRIVERS
xdrv_p8 lvl8 mid8 ph1 bp8 VREF VCM VDD VSS bp_driver
xdrv_p7 lvl7 mid7 ph1 bp7 VREF VCM VDD VSS bp_driver
xdrv_p6 lvl6 mid6 ph1 bp6 VREF VCM VDD VSS bp_driver
xdrv_p5 lvl5 mid5 ph1 bp5 VREF VCM VDD VSS bp_driver
xdrv_p4 lvl4 mid4 ph1 bp4 VREF VCM VDD VSS bp_driver
xdrv_p3 lvl3 mid3 ph1 bp3 VREF VCM VDD VSS bp_driver
xdrv_p2 lvl2 mid2 ph1 bp2 VREF VCM VDD VSS bp_driver
xdrv_p1 lvl1 mid1 ph1 bp1 VREF VCM VDD VSS bp_driver
xdrv_p0 lvl0 mid0 ph1 bp0 VREF VCM VDD VSS bp_driver
* CD sits at VCM for as long as MID9 is high, so its driver takes PH1 tied high.
xdrv_pd lvl9 mid9 VDD bpd VREF VCM VDD VSS bp_driver

* N-SIDE DRIVERS
xdrv_n8 lvlb8 mid8 ph1 bn8 VREF VCM VDD VSS bp_driver
xdrv_n7 lvlb7 mid7 ph1 bn7 VREF VCM VDD VSS bp_driver
xdrv_n6 lvlb6 mid6 ph1 bn6 VREF VCM VDD VSS bp_driver
xdrv_n5 lvlb5 mid5 ph1 bn5 VREF VCM VDD VSS bp_driver
xdrv_n4 lvlb4 mid4 ph1 bn4 VREF VCM VDD VSS bp_driver
xdrv_n3 lvlb3 mid3 ph1 bn3 VREF VCM VDD VSS bp_driver
xdrv_n2 lvlb2 mid2 ph1 bn2 VREF VCM VDD VSS bp_driver
xdrv_n1 lvlb1 mid1 ph1 bn1 VREF VCM VDD VSS bp_driver
xdrv_n0 lvlb0 mid0 ph1 bn0 VREF VCM VDD VSS bp_driver
xdrv_nd lvlb9 mid9 VDD bnd VREF VCM VDD VSS bp_driver

* COMPARATOR
xcomp top_p top_n clkc outp_raw outn_raw VDD VSS comparator
xboutp OUTP outp_raw VDD VSS sg13g2_buf_1
xboutn OUTN outn_raw VDD VSS sg13g2_buf_1

* WIRE LOADS, ESTIMATED
* top plates: comparator and sampler routing over the array
xwtop_p top_p VSS cparasitic c=2f
xwtop_n top_n VSS cparasitic c=2f
* bottom plates: driver to array, longer for the large caps
xwbp8 bp8 VSS cparasitic c=15f
xwbn8 bn8 VSS cparasitic c=15f
xwbp7 bp7 VSS cparasitic c=10f
xwbn7 bn7 VSS cparasitic c=10f
xwbp6 bp6 VSS cparasitic c=5f
xwbn6 bn6 VSS cparasitic c=5f
xwbp5 bp5 VSS cparasitic c=5f
xwbn5 bn5 VSS cparasitic c=5f
xwbp4 bp4 VSS cparasitic c=5f
xwbn4 bn4 VSS cparasitic c=5f
xwbp3 bp3 VSS cparasitic c=5f
xwbn3 bn3 VSS cparasitic c=5f
xwbp2 bp2 VSS cparasitic c=5f
xwbn2 bn2 VSS cparasitic c=5f
xwbp1 bp1 VSS cparasitic c=5f
xwbn1 bn1 VSS cparasitic c=5f
xwbp0 bp0 VSS cparasitic c=5f
xwbn0 bn0 VSS cparasitic c=5f
xwbpd bpd VSS cparasitic c=5f
xwbnd bnd VSS cparasitic c=5f
* clocks and control
xwclk CLK VSS cparasitic c=10f
xwclkc clkc VSS cparasitic c=15f
xwph1 ph1 VSS cparasitic c=30f
xwsmp smp VSS cparasitic c=10f
xwsmpb smpb VSS cparasitic c=10f
xwlvl9 lvl9 VSS cparasitic c=4f
xwlvlb9 lvlb9 VSS cparasitic c=4f
xwmid9 mid9 VSS cparasitic c=6f
xwlvl8 lvl8 VSS cparasitic c=4f
xwlvlb8 lvlb8 VSS cparasitic c=4f
xwmid8 mid8 VSS cparasitic c=6f
xwlvl7 lvl7 VSS cparasitic c=4f
xwlvlb7 lvlb7 VSS cparasitic c=4f
xwmid7 mid7 VSS cparasitic c=6f
xwlvl6 lvl6 VSS cparasitic c=4f
xwlvlb6 lvlb6 VSS cparasitic c=4f
xwmid6 mid6 VSS cparasitic c=6f
xwlvl5 lvl5 VSS cparasitic c=4f
xwlvlb5 lvlb5 VSS cparasitic c=4f
xwmid5 mid5 VSS cparasitic c=6f
xwlvl4 lvl4 VSS cparasitic c=4f
xwlvlb4 lvlb4 VSS cparasitic c=4f
xwmid4 mid4 VSS cparasitic c=6f
xwlvl3 lvl3 VSS cparasitic c=4f
xwlvlb3 lvlb3 VSS cparasitic c=4f
xwmid3 mid3 VSS cparasitic c=6f
xwlvl2 lvl2 VSS cparasitic c=4f
xwlvlb2 lvlb2 VSS cparasitic c=4f
xwmid2 mid2 VSS cparasitic c=6f
xwlvl1 lvl1 VSS cparasitic c=4f
xwlvlb1 lvlb1 VSS cparasitic c=4f
xwmid1 mid1 VSS cparasitic c=6f
xwlvl0 lvl0 VSS cparasitic c=4f
xwlvlb0 lvlb0 VSS cparasitic c=4f
xwmid0 mid0 VSS cparasitic c=6f
.ends kosar_core
