.subckt decoder det dly gap id3 id2 id1 id0 clear dec_rst_n wake vdd vss

* clock and resets
* gap clears the register between packets, which must therefore be at least 6.5 us apart (gap sets after 6.0 us of det low at ss_cold)
xclock shift_clock det vdd vss sg13g2_inv_1 $ drive 1 throughout, loads are a few gates and leakage is what counts
xwake_reset wake_reset_b clear dec_rst_n vdd vss sg13g2_nor2b_1
xshift_reset shift_reset_b gap wake_reset_b vdd vss sg13g2_nor2b_1
xwc shift_clock vss cparasitic c=6f
xwr shift_reset_b vss cparasitic c=6f

* shift register, bit7 holds the first bit received
xbit0 bit0 bit0_n shift_clock dly shift_reset_b vdd vss sg13g2_dfrbp_1
xbit1 bit1 bit1_n shift_clock bit0 shift_reset_b vdd vss sg13g2_dfrbp_1
xbit2 bit2 bit2_n shift_clock bit1 shift_reset_b vdd vss sg13g2_dfrbp_1
xbit3 bit3 bit3_n shift_clock bit2 shift_reset_b vdd vss sg13g2_dfrbp_1
xbit4 bit4 bit4_n shift_clock bit3 shift_reset_b vdd vss sg13g2_dfrbp_1
xbit5 bit5 bit5_n shift_clock bit4 shift_reset_b vdd vss sg13g2_dfrbp_1
xbit6 bit6 bit6_n shift_clock bit5 shift_reset_b vdd vss sg13g2_dfrbp_1
xbit7 bit7 bit7_n shift_clock bit6 shift_reset_b vdd vss sg13g2_dfrbp_1

* header 1001
xheader header_n bit7 bit6_n bit5_n bit4 vdd vss sg13g2_nand4_1

* id match
xsame3 same3 bit3 id3 vdd vss sg13g2_xnor2_1
xsame2 same2 bit2 id2 vdd vss sg13g2_xnor2_1
xsame1 same1 bit1 id1 vdd vss sg13g2_xnor2_1
xsame0 same0 bit0 id0 vdd vss sg13g2_xnor2_1
xidentity identity_n same3 same2 same1 same0 vdd vss sg13g2_nand4_1
xmatch match header_n identity_n vdd vss sg13g2_nor2_1

* wake register
* The wake flop samples several ns after the shift, so a match that glitches while bits move is never captured.
xlate1 wake_clock_1 shift_clock vdd vss sg13g2_dlygate4sd3_1
xlate2 wake_clock_2 wake_clock_1 vdd vss sg13g2_dlygate4sd3_1
xlate3 wake_clock wake_clock_2 vdd vss sg13g2_dlygate4sd3_1
xwake wake wake_n wake_clock match wake_reset_b vdd vss sg13g2_dfrbp_1
* estimated wire loads
xwbit0 bit0 vss cparasitic c=2f
xwbit1 bit1 vss cparasitic c=2f
xwbit2 bit2 vss cparasitic c=2f
xwbit3 bit3 vss cparasitic c=2f
xwbit4 bit4 vss cparasitic c=2f
xwbit5 bit5 vss cparasitic c=2f
xwbit6 bit6 vss cparasitic c=2f
xwbit7 bit7 vss cparasitic c=2f
xwheader_n header_n vss cparasitic c=2f
xwsame3 same3 vss cparasitic c=2f
xwsame2 same2 vss cparasitic c=2f
xwsame1 same1 vss cparasitic c=2f
xwsame0 same0 vss cparasitic c=2f
xwidentity_n identity_n vss cparasitic c=2f
xwmatch match vss cparasitic c=2f
xwwake_clock_1 wake_clock_1 vss cparasitic c=2f
xwwake_clock_2 wake_clock_2 vss cparasitic c=2f
xwwake_clock wake_clock vss cparasitic c=2f
xwwake_reset_b wake_reset_b vss cparasitic c=2f
.ends decoder
