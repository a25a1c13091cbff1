* Caesura-Shunt channel

.subckt channel inp inn outp outn vcmi vcmo clk pd range_x8 speed_fast smp vdd vddd vss

* control inputs to 3.3 V
xlsclk vddd vdd vss clk ck ckb lvlshift
xlspd vddd vdd vss pd pdh pdhb lvlshift
xlsrange vddd vdd vss range_x8 x8 x8b lvlshift
xlsspeed vddd vdd vss speed_fast fast fastb lvlshift

* phases
xclkgen vdd vss ck pdhb p1 p1b p1p p1pb p2 p2b smp p2pb clkgen

* bias currents
xbias vdd vss pdh pdhb fast fastb ibmain ibauxn ibauxp ibcm bias

* bootstrapped input switches
xswp vdd vss inp bp p1 p1b boot_switch
xswn vdd vss inn bn p1 p1b boot_switch

* capacitor array and its switches
xcap vdd vss bp bn xp xn outp outn vcmi vcmo p1 p1b p1p p1pb p2 p2b x8 x8b cap_array

* amplifier, inverting from xp to outp
xota vdd vss xn xp outp outn vcmo ibmain ibauxn ibauxp ibcm p1 p1b p2 p2b pdh ota

.ends
