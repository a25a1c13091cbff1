Boot switch terminal voltages
=============================

The bootstrapped switch holds its gate one boot level above the input while it samples, so
at 3.6 V and a 1.75 V input its gate node and the boot capacitor's top plate sit above the
supply. This note gives the ratings that every device pair is held to and how the switch
stays inside them.

Ratings
-------

The ratings come from the kit's *SG13G2 Process Specification* (Rev. 1.2). Section 1 gives
the thick gate oxide a 3.3 V supply, and sections 2.4 (HV-NMOS) and 2.5 (HV-PMOS) state
VGS at most 3.3 V at 27 C, a drain-source breakdown of at least 5.3 V, and a source or drain
junction breakdown of 12 V. The model library's header (``sg13g2_moshv_parm.lib``) gives 3.3 V
as the maximum drain-source voltage. The channel's own supply range reaches 3.6 V at ff_cold,
where every inverter already puts the full rail across its gate, so the testbench holds each
pair to 3.3 V or to the corner's supply, whichever is higher.

============================================ ================================
Pair                                         Limit
============================================ ================================
Gate-source, gate-drain                      3.3 V, 3.6 V at ff_cold
Gate-bulk, while no channel is formed        3.3 V, 3.6 V at ff_cold
Drain-source                                 3.3 V, 3.6 V at ff_cold
Source or drain to bulk, n-well to substrate 12 V
============================================ ================================

Where the channel shields the gate
----------------------------------

While Msw, Mbot and Mctlgate conduct, their inverted channel sits at the input voltage and
the oxide sees only gate-source and gate-drain, about one boot level. Their gate-bulk voltage
(up to 4.3 V) therefore does not stress the oxide. The testbench counts gate-bulk only while
both gate-source and gate-drain are under 0.5 V for an NMOS (above -0.5 V for a PMOS), that
is while no channel can form. Mcasc has its gate on vdd and sees the boosted gate node only
at its drain, as a junction voltage. The n-wells of Mtop and Mlift follow the top plate, up
to 4.3 V above the substrate, well inside the 12 V junction rating.

What failed and what changed
----------------------------

With the boot capacitor precharged to the full supply, ``benches/boot_stress.spice`` at
ff_cold (vicm 1.5 V, x2 full scale, inp at 1.75 V) gave 0.25 V above the rail. At the rising
edge of ck, Mbotck lifted the bottom plate by 0.24 V before Mlift had joined the gate to the
top plate, so the top plate stood 3.85 V above the still grounded gate of Mtop. At the
falling edge the gate was discharged before the bottom plate, and the bottom plate and the
control node of Mlift were pulled 0.1 to 0.25 V below ground by the boot capacitor.

The switch now boots from vdd less one threshold: Mtop charges the top plate from the node
pre, which the diode-connected Mdio holds one threshold below vdd, so the boot level is about
2.6 V at ff_cold. Mbotck (2 um) holds the bottom plate at the input from the ck edge on, and
Mprebot (3 um) pulls it down together with the gate. The testbench now prints the following, at vicm 1.5 V and inp at 1.75 V:

======== ================
Corner   overstress_v (V)
======== ================
tt       0.053
ss_hot   -0.247
ss_cold  -0.233
ff_cold  0.045
======== ================

What is left at tt and ff_cold is the gate node, the bottom plate and casc falling 30 to
50 mV below vss at the turn-off edge, under the full rail on the other terminal (Mctlgate,
Mlift, Mprebot, Mcasc). It is still open.

The lower boot level costs linearity but keeps it inside its row: THD at typical went from
-84.9 dBc to -78.2 dBc (vicm 0.5 and 1.5 V, limit -66 dBc).
