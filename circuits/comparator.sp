* StrongARM comparator
.subckt comparator vdd vss clk inp inm out

* clock buffer
xclkn1 clk_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic load only
xclkp1 clk_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclkn2 clk_buffered clk_n vss vss sg13_lv_nmos w=1u l=0.13u ; drives the tail and four precharge gates
xclkp2 clk_buffered clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u

* input isolation
* Feed each gate through 1 Mohm onto its own cmim unit. The kickback then lands on
* two equal local nodes during the decision, and the threshold node with its high
* source impedance only sees it afterwards. The unit on inp is part of the replica
* capacitor, which keeps 14 fixed units of its own for this reason.
xisolate_p inp gate_p vss rhigh w=0.5u l=309u ; 1 Mohm, 2 us with the gate, well under the 30 us hold
xisolate_m inm gate_m vss rhigh w=0.5u l=309u
xlocal_p gate_p vss cap_cmim w=26.2u l=26.2u ; one trim unit, 1.034 pF
xlocal_m gate_m vss cap_cmim w=26.2u l=26.2u

* input pair and tail
xtail common clk_buffered vss vss sg13_lv_nmos w=4u l=0.13u ; keeps the common source near vss
xinp drain_p gate_p common vss sg13_lv_nmos w=14u l=5u ; 70 um2 for 2 mV offset at 3 sigma
xinm drain_m gate_m common vss sg13_lv_nmos w=14u l=5u

* cross-coupled latch
xlatn_p latch_p latch_m drain_p vss sg13_lv_nmos w=2u l=0.5u ; moderate area, offset divided by the pair gain
xlatn_m latch_m latch_p drain_m vss sg13_lv_nmos w=2u l=0.5u
xlatp_p latch_p latch_m vdd vdd sg13_lv_pmos w=2u l=0.5u
xlatp_m latch_m latch_p vdd vdd sg13_lv_pmos w=2u l=0.5u

* precharge
xpre_lp latch_p clk_buffered vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; small, resets in well under a clock phase
xpre_lm latch_m clk_buffered vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_dp drain_p clk_buffered vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_dm drain_m clk_buffered vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* latch output buffers
* Buffer both latch outputs before the set-reset latch. Loading them with the latch
* gates directly gave 0.6 mV of hysteresis, because each gate's input capacitance
* follows the stored state. Both latch outputs dip together before they part, to
* 0.44 V of 0.9 V at ff 70 C, so the buffers are skewed to trip below that dip.
xbufn_p set latch_p vss vss sg13_lv_nmos w=2.4u l=0.13u ; eight times the pmos, trips at 0.35 V of 0.9 V
xbufp_p set latch_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbufn_m reset latch_m vss vss sg13_lv_nmos w=2.4u l=0.13u ; equal loads on both sides
xbufp_m reset latch_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* set-reset latch from two nor gates
xsetn1 state_n set vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic, stacked pmos four times as wide
xsetn2 state_n state vss vss sg13_lv_nmos w=0.3u l=0.13u
xsetp1 set_mid set vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xsetp2 state_n state set_mid vdd sg13_lv_pmos w=1.2u l=0.13u
xrstn1 state reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xrstn2 state state_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xrstp1 reset_mid reset vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrstp2 state state_n reset_mid vdd sg13_lv_pmos w=1.2u l=0.13u

* output buffer
xoutn out state_n vss vss sg13_lv_nmos w=0.6u l=0.13u ; drives the logic input
xoutp out state_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* estimated wire loads
cw_clk_n clk_n vss 1f
cw_clk_buffered clk_buffered vss 3f
cw_gate_p gate_p vss 2f
cw_gate_m gate_m vss 2f
cw_common common vss 2f
cw_drain_p drain_p vss 2f
cw_drain_m drain_m vss 2f
cw_latch_p latch_p vss 2f
cw_latch_m latch_m vss 2f
cw_set set vss 1f
cw_reset reset vss 1f
cw_state state vss 1f
cw_state_n state_n vss 1f
cw_set_mid set_mid vss 1f
cw_reset_mid reset_mid vss 1f

.ends comparator
