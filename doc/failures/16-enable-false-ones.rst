False ones after enable
=======================

**Seen.** After EN rose under PRBS-7 at +-100 mV, OUT read ones while zeros were sent, for 8 bits
at ff_hot up to 18 bits at ss_cold, and every bit was right only 48.7 ns (ff_hot) to 93.7 ns
(ss_cold) after EN. Every common mode had some (5 to 7 at CM 0.1 V), but the top common mode
had the most and the latest at every corner (enable bench, drawn and extracted core, cells
without the output hold). At tt and CM 1.7 V the eleven wrong zeros fell between 24 ns and 66 ns
after EN.

**Cause.** While EN is low, XMCR clamps the switch reference VREF to VDD and SP sits near 0.3 V.
When the PMOS tail comes on, it charges SP towards VDD, and the gate capacitance of the 400 um
switch kicks VREF above the supply. Only XMRS, one 10 uA unit, pulls it back. In a short transient
at tt and CM 1.7 V, VREF reached 2.56 V 25 ns after EN and fell at about 35 mV/ns, passing 1.0 V
70 ns after EN (ss_cold at CM 0.9 V: 2.53 V, then 1.01 V after 70 ns and 0.60 V after 90 ns). Until
then the switch stays off and the NMOS tail starves. HA and HB both sit near 0 V, and the output
mirror's standing current pulls OX, and with it OUT, high. These waveforms come from a deck on the
extracted core that was not kept.

**Fix.** The kick itself lives in piadif_fold and was left alone. piadif_bias now holds OUT low
after EN rises with a timer that tracks the recovery: a copy of XMRS discharges 0.9 pF of gate
from VDD, and HOLD falls when that node passes an inverter's threshold. HOLD drives the disable
input of piadif_out in place of ENB. No zero is read as a one at the five corners or at the four
crossings run (see Enable), and OUT is right from the moment it is released.
