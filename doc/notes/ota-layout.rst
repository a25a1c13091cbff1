Amplifier layout
================

The amplifier ``ota`` is drawn by a Magic script, ``layout/ota.tcl``, from the kit's device
generators. It measures 92.4 um by 463.5 um (42,956 um2) and holds the main telescopic
amplifier, both gain-boost auxiliaries and the switched-capacitor CMFB with its MIM
capacitors. Every transistor is a 3.3 V (sg13_hv) device.

.. image:: ../plots/ota_layout.png

Building and checking
---------------------
You build the layout with ``make layout``, which writes ``build/layout/ota.mag`` with its
generated cells and ``build/layout/ota.gds`` in a few seconds. ``make layout-plot`` redraws
``doc/plots/ota_layout.png`` with KLayout. You check the layout with ``signoff run
signoff/ota.toml --only drc,lvs`` and extract it with ``signoff extract signoff/ota.toml ota``,
which writes ``build/extracted/ota.spice``. ``python3 layout/wirecap.py`` prints the
capacitance that extraction adds on the amplifier's main nets.

Every device size is in the tables at the top of the script, one line for each schematic
device under its schematic name. After a schematic change you run ``make netlists`` and
``python3 layout/check_sizes.py``, which lists every size that differs from
``build/xschem/ota.spice``, correct those lines and run ``make layout`` and LVS again. A
matched array stops the script with an error when a new finger count no longer fills its
units.

Floorplan
---------
The devices stand in eighteen rows, each inside its own guard ring, with the capacitor row
among them. A routing channel lies above each row. Every source, drain and gate rises on
Metal2 from its contact to a Metal3 track of its net in the channel, the busiest net nearest
the row. A net that reaches more than one channel, and every port, also gets a vertical Metal4
spine over the rows, which joins its tracks. Each port is labelled on its spine in the top
cell. Each guard ring is tied to its rail's track at both upper corners. The rows are, from
the bottom:

=====  =======================================================  =============
Row    Devices                                                  Ring (um)
=====  =======================================================  =============
1      NMOS of the NMOS-cascode gain boost, resistors RX1-RX3   91.7 x 17.6
2      PMOS of the NMOS-cascode gain boost                      57.6 x 14.4
3-9    Current sources MN1, MN2, MN1C, MN2C and bias diode MNB  86.0 x 13.9
10     NMOS cascodes MN3 and MN4                                50.6 x 13.9
11     CMFB switches and bias, power-down switches              55.4 x 13.9
--     Capacitors CS1, CS2, CR1, CR2, CX and two dummies        18.2 high
12     Tail source MP0, PMOS cascodes MP3 and MP4, MS8, MS10    81.1 x 14.4
13-16  Input pair MP1 and MP2                                   58.0 x 14.4
17     Bias mirrors and PMOS of the PMOS-cascode gain boost     76.8 x 14.4
18     NMOS of the PMOS-cascode gain boost                      48.8 x 13.9
=====  =======================================================  =============

The rings take 257 um of the height, the channels 184 um and the capacitor row 18 um. The
guard rings and what they hold cover 44% of the area, the channels 40%, and about an eighth is
empty beside the narrower rows. The current-source array alone takes 139 um of the height,
because its 84 fingers are 5 um long.

The resistors RX1 to RX3 are the kit's KLayout rppd PCell (5 stripes of 50 um), which the
script draws through ``layout/rppd.py`` and reads into Magic unchanged. They lie on their
side, stacked, in row 1.

Matching
--------
The current sources are 3-finger units in seven rows of four. The bias diode MNB fills the
middle row, and the units of the xn side (MN1, MN1C) are point-symmetric to those of the xp
side (MN2, MN2C), so both sides share one centroid. The three CMFB units of each side cannot
share the centre exactly and sit 1/6 unit off it. The input pair is split into 5-finger units
over four rows ordered ABAB, BABA, BABA, ABAB, which is common centroid. Each unit is an
instance of the schematic's arrays MP1[9:0] and MP2[9:0], and ``make extract`` merges the
pair's fingers five at a time, so each unit keeps its own mismatch draw. The cascodes are
interleaved ABBA in one row. Every row of these arrays ends in a dummy finger on each side,
with its gate, source and drain on the rail, so LVS drops it.

The CMFB capacitors stand in one row as dummy, CS1, CR1, CR2, CS2, dummy, so each pair is
symmetric about the middle of the four. Both plates of the dummies are on vss. Each capacitor
brings its top plate down through TopMetal1 and TopVia1 and its bottom plate through Metal5,
both to Metal4 below the row.

Extracted capacitance
---------------------
The C-only extraction adds the following capacitance, summed over every capacitor on the net
in ``build/extracted/ota.spice``. The last column is the part that Magic finds in the bare
device cells, with no wiring, estimated from the per-finger values of each cell.

======  ========  ========  ==========================  ==============
Net     Total fF  To rails  Largest coupling (fF)       In devices fF
======  ========  ========  ==========================  ==============
outp    129.4     16.8      xp 40.6, yp 24.9            about 45
outn    118.6     22.4      xn 37.1, yn 23.5            about 45
xp      217.0     73.9      xmain_vbn 42.6, outp 40.6   about 55
xn      213.9     65.0      xmain_vbn 42.3, outn 37.1   about 55
inp     175.5     87.0      yn 34.6, tail 29.6          about 112
inn     175.1     86.9      yp 34.8, tail 29.7          about 112
vcmfb   202.0     138.5     vcmo 11.6, xp 11.1          about 126
======  ========  ========  ==========================  ==============

Note that Magic's IHP rules count a transistor's gate area as poly over the substrate or well
(5.6 fF for a 10 um by 5 um finger, 1.3 fF for 10 um by 1.25 um), on top of the gate
capacitance in the model. This is most of the device part of inp, inn and vcmfb. On the other
nets the device part is the coupling between neighbouring source and drain stripes (1.3 to
1.5 fF for a 10 um finger of the cascodes). The wiring of xp and xn is long because it joins
seven rows of current sources, the cascodes and the PMOS row of the NMOS-cascode gain boost. The
two outputs differ by 11 fF because their tracks and spines have different neighbours, since
the layout is not mirror-symmetric.

Problems met
------------
Generators in a batch run
    With the null graphics device, ``magic::gencell`` stops with "Box tool must be present"
    and places nothing. The script makes each cell with ``magic::gencell_makecell`` and places
    it with ``getcell`` by its origin. A generated cell is empty when it is read back unless
    the same session writes it, so the script ends with ``writeall force``.

Off-centre devices
    With only the top poly contact (``botc 0``), the generator moves the gate off the cell's
    origin, so contact positions taken from the origin would be wrong. Both poly contacts are
    kept.

Metal1 area at the gates (M1.d, 225 errors)
    The unused bottom poly contacts left Metal1 pads under 0.09 um2. A Metal1 bar now joins
    the bottom contacts of each device, as one joins the top ones.

Metal1 area at narrow fingers (M1.d, 18 errors)
    The source and drain pads of the 0.3 um switches are too small. The script widens the
    contact metal of every finger under 0.6 um to 0.5 um by 0.2 um.

Finger width off the grid
    MPR (25 um in 3 fingers) gives 8.333 um fingers. Finger widths are rounded to 10 nm, so
    MPR is drawn 0.04% narrow, within LVS's 1%.

Magic's rppd
    Magic's snake rppd failed DRC at one end (Rppd.a, Rppd.b, Rppd.e, pSD.n and Sal.e), and
    its GDS has no EXTBlock, so LVS saw no resistor. The resistors now come from the kit's
    KLayout PCell, read with ``gds readonly true``, which keeps every layer. Its poly space is 0.18 um, because the PCell draws a broken device for
    an even number of bends with a space of 0.4 um or more.

Area
    The first layout put the spines in a column of their own and measured 45,300 um2. A trial
    with NMOS and PMOS columns side by side needed two spines for each shared net and grew
    to 53,600 um2. Spines over the rows gave 28,900 um2, and moving the capacitors next to
    the CMFB switches gave 25,377 um2. The longer input pair and current sources of the
    present schematic, with the new bias and reference devices, bring it to 42,771 um2, and
    the wider MPC of the PMOS boost's reference to 42,956 um2.

Dummy source areas
    Magic gives the diffusion of all the guard rings on a rail to one device on that rail as
    its source area, which lands on a dummy (about 900 um2). Its source and bulk are both on
    the rail, so this changes no simulation.

Open items
----------
- The outputs are not wired symmetrically (11 fF apart). A mirrored floorplan would fix this.
- The block is tall and narrow (1 to 5). Two columns of rows would need a second routing layer
  between them.
- The row ``ota_phase_margin_drawn`` waits for the ``ota_loop`` command bench to be listed in
  ``signoff/ota.toml``. A trial of ``tools/ota_loop.py`` on the extracted layout gave a
  differential phase margin of 85.1 to 91.5 deg at tt, ss_hot and ss_cold. At ff_cold its p2
  cases stopped with ngspice "Transient op" and gave no figure.
- Antennas and density are not checked by the sign-off run.
