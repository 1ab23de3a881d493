* Codes memory: two plates that reset through R into C while CLK is low
* schedule.spice holds the AP, AN, BP and BN sources and the .tran line of the codes testbench,
* which the test writes from the testbench's schedule.
.include schedule.spice

* CLK of the codes testbench
Vclk clk 0 PULSE(0 1.2 10n 50p 50p 9.95n 20n)
Vvcm vcm 0 1.65

* reset targets, AP and AN about the common mode
Etp tp 0 ap vcm 1
Etn tn 0 an vcm 1

* The switch conducts while v(0, clk) is above -0.6 V, that is while CLK is below 0.6 V,
* and its ron of 1 ohm adds to the 1 k of each reset path.
.model reset sw vt=-0.6 vh=0 ron=1 roff=1e12

* OP plate, 1 k and 2.2 pF
Sp tp rp 0 clk reset
Rp rp op 1k
Cp op 0 2.2p

* ON plate, 1 k and 2.0 pF
Sn tn rn 0 clk reset
Rn rn on 1k
Cn on 0 2.0p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata codes.txt v(clk) v(op) v(on)
.endc
.end
