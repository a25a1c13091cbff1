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
is while no channel can form. Mcasc has its gate on lim, one threshold below vdd, and sees the boosted gate node only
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

The lower boot level costs linearity but keeps it inside its row: THD at typical went from
-84.9 dBc to -78.2 dBc (vicm 0.5 and 1.5 V, limit -66 dBc). At that stage a few pairs still
exceeded the rail by tens of millivolts at tt and ff_cold. The next section gives the cause
and the fix.

Turn-on edge and clock lines
----------------------------

The waveforms of ``benches/boot_stress.spice`` at tt place every remaining excess at the
rising edge of ck, that is at turn-on, and none at turn-off. Three effects add up:

- ck (p1) dips to -12 mV just before it rises, and ckb (p1b) rises to 3.34 V just before it
  falls. These are the Miller kicks of the clock generator's output stage, and they stay the
  same with the switch removed from the testbench. Mctlup and Mctlck then see 3.31 V against
  ctl or vdd, and Mprebot and Mpull see 3.34 V from gate to vss.
- ctl, the output of the small Mctlup and Mctlck inverter, is kicked by the same edge of ck
  to 3.357 V while the gate node sits at 0 V. Mctlgate and Mlift see 3.353 V.
- ctl then falls by about 1.7 V in 0.1 ns before Mlift conducts, and couples the gate node
  down through the gate-drain capacitance of Mlift and Mctlgate while Mpull is already losing
  its drive as ckb falls. The gate node and casc reach -34 mV, and Mcasc, with its gate on
  vdd, sees 3.33 V.

At ff_cold and at the crossing ss_cold_hv the same edge gives ctl 3.65 and 3.67 V and ckb
3.63 and 3.65 V. Any gate that is tied to a clock line, with its other terminal on the
opposite rail, therefore fails the check by the clock's own excursion, whatever the switch
does.

The switch now keeps every clock edge away from the rails:

- Mdiolim charges lim to one threshold below vdd (2.3 to 2.6 V at tt), and Clim (0.15 pF)
  holds it against the kicks of Mcasc and Mpull.
- Mctlup pulls ctl up to lim instead of vdd. Mlift still turns off, because the top plate
  is charged from pre, which sits at the same level.
- Mcasc has its gate on lim. A dip of the gate node or of casc then faces about 2.5 V.
- Mpull has its gate on lim and its source on ck, so the gate node is discharged into ck
  when ck falls. No gate of the pull-down sees a clock line.
- Mlimb passes ckb to offb, which rises only to lim less a threshold (about 1.9 V at tt), and
  offb drives Mprebot. Mprebot is widened from 3 um to 6 um for the lower drive.

Attempts
~~~~~~~~

Two circuits were tried. Each was first simulated with a scratch copy of the testbench at tt,
with the same pair rules applied by a script to the changed device list.

In the first attempt Mprebot was switched at its source by ck with its gate on ctl, Mctlup,
Mcasc and Mpull were as above, and lim had no capacitor. The pair rules were met at tt, but
the circuit did not work as intended. lim floated up to 4.5 V, and at turn-on ck pulled the
bottom plate through Mprebot to 2.8 V, above the 1.75 V input, so the top plate reached
5.2 V. Because a low input would see the same pull from ck, this circuit was dropped without
running the other corners.

The second attempt is the circuit described above. It is kept. The testbench was updated
to the new terminals of Mprebot, Mctlup, Mcasc and Mpull and to the new devices Mdiolim and
Mlimb, with the limits and the rules left as they were. ``signoff sim signoff/caesura.toml
boot_stress --corner tt,ss_hot,ss_cold`` and ``--corner ff_cold``, and ``signoff sim
benches/crossings.toml boot_stress --corner ss_cold_hv``, print the following:

=========== ================ ================ ===========================
Corner      Before (V)       Now (V)          Largest pair now
=========== ================ ================ ===========================
tt          0.053            0                Mdio gate-bulk, 3.3 V
ss_hot      -0.247           -0.3             Mdio gate-bulk, 3.0 V
ss_cold     -0.233           -0.3             Mdio gate-bulk, 3.0 V
ff_cold     0.045            0                Mdio gate-bulk, 3.6 V
ss_cold_hv  0.067            0                Mdio gate-bulk, 3.6 V
=========== ================ ================ ===========================

The figure of 0 V is set by Mdio, whose gate sits on vdd with its bulk on vss while pre is
lifted during sampling, so it sees the supply itself. That is within the rule by definition.
Every other pair stays at least 0.52 V below its limit at every corner (Mcasc drain-source
at ss_cold is the closest). The testbench first took the larger of two values as
(a + b + abs(a - b))/2, whose rounding put Mdio 1.8e-15 V over its limit at the tt_mim_high
crossing. It now selects the larger value, which is exact, and the row reads 0 there too.

In scratch runs of the second circuit at the five corners, the gate node is under 0.5 V at
most 0.58 ns after ck falls (ss_hot), well inside the 2.4 ns non-overlap of the clock. With
the input at 0.25 V (vicm 0.5 V, vdiff -0.5 V, tt) the pair rules are met as well, with the
same Mdio figure. The bottom plate now dips to about -0.12 V at turn-off, as the top plate is
drained through Mlift together with the gate node. That is too little to turn on a junction,
and no pair is near its limit there.

The switch's linearity holds. ``signoff sim signoff/caesura.toml thd --corner tt`` gives
-79.4 dBc at vicm 0.5 V and -78.6 dBc at vicm 1.5 V (limit -66 dBc), and ``function
--corner tt`` gives 0.024 % FS at both common modes, as before. The clock rows at tt, ss_hot
and ff_cold moved by at most 0.06 ns. The other benches were not rerun with this change.

Both switches
-------------

The testbench now evaluates the switch on inn as well as the one on inp, and the project's
row runs it at 0.5 V and 1.5 V common mode, so the inputs from 0.25 V to 1.75 V are covered.
``signoff sim signoff/caesura.toml boot_stress`` at the four corners (the README's run J)
gives 0 V at tt and ff_cold and -0.3 V at ss_hot and ss_cold, in all eight runs, with Mdio
setting the figure in each.
