ERSA own cells
==============

This sheet describes the project's own cells C1 to C6 of the ERSA
specification (section 2.2). Each is a transistor netlist in tests/cases/
built on the sky130_fd_pr 1.8 V devices that the kit's hd cells use,
nfet_01v8 and pfet_01v8_hvt, all with a length of 0.15 um. Sizes are written
in the kit's scale=1.0u style, so `w=650000u` is 0.65 um. Every cell keeps
the port names and order of its kit reference, with the inputs first, then
VGND VNB VPB VPWR, then the output.


1. Cell set
-----------

The six own cells are listed below with their functions in Liberty syntax.

=====  ==============  ==============================  =====================  ========
No.    Cell            Function                        Kind                   Devices
=====  ==============  ==============================  =====================  ========
C1     ersa_a22oi_1    Y = !((A1&A2) | (B1&B2))        AOI22, drive 1         12
C2     ersa_xor2_1     X = A^B                         pass-gate XOR2         10
C3     ersa_mux2_1     X = (A0&!S) | (A1&S)            transmission-gate mux  10
C4     ersa_nand3_1    Y = !(A&B&C)                    NAND3, drive 1         6
C5     ersa_einvn_1    Z = !A, floating while TE_B=1   tristate inverter      8
C6     ersa_buf_4      X = A                           buffer, drive 4        10
=====  ==============  ==============================  =====================  ========

All six read with the right port directions from their structure alone, so
none needs `--outputs`.


2. Sizing rules
---------------

The cells C1, C2, C3, C5 and C6 share four rules. No single device is wider
than the widest single devices of the kit's hd cells, 0.65 um for an nfet
and 1.0 um for a pfet, and a wider device is written as parallel fingers.
Inverters and pass devices whose load is one or two gates inside the cell
are a small pair, a 0.42 um nfet and a 0.64 um pfet. The stage that drives the output of a
drive-1 cell has the widths of the kit's inv_1, 0.65 um and 1.0 um. A
two-high hvt pfet stack gets two 0.75 um fingers at each position, because
the hvt pfet is the weak device of the set.

The currents behind the last rule are listed below. Each is one DC
operating point at tt, 25 C and 1.8 V, with the gates fully on and the
drain at the opposite rail.

==========================================  ==========
Path                                        Current
==========================================  ==========
one 0.65 um nfet (inv_1 pull-down)          296 uA
one 1.0 um pfet (inv_1 pull-up)             134 uA
two 0.65 um nfets in series                 176 uA
two 1.0 um pfets in series                  63 uA
two positions of two 0.75 um pfets          94 uA
==========================================  ==========

The own NAND3 (C4) was sized before these rules and uses single 1.0 um
nfets, as section 6 describes.


3. C1, ersa_a22oi_1
-------------------

The AOI22 has two nfet stacks in parallel for the pull-down and two pairs
of parallel pfets in series for the pull-up. Its devices are listed below.

===============  =====  ==========  ================================================
Device           Gate   Width (um)  Purpose
===============  =====  ==========  ================================================
XNA1             A1     0.65        top of the A pull-down stack, drain on Y
XNA2             A2     0.65        bottom of the A pull-down stack, on VGND
XNB1             B1     0.65        top of the B pull-down stack, drain on Y
XNB2             B2     0.65        bottom of the B pull-down stack, on VGND
XPA1F1, XPA1F2   A1     2 x 0.75    pull-up from VPWR to the middle net net_p
XPA2F1, XPA2F2   A2     2 x 0.75    pull-up from VPWR to net_p
XPB1F1, XPB1F2   B1     2 x 0.75    pull-up from net_p to Y
XPB2F1, XPB2F2   B2     2 x 0.75    pull-up from net_p to Y
===============  =====  ==========  ================================================

With single 1.0 um pfets the pull-up stack would carry 63 uA against the
176 uA of the nfet stack, so the rising edge would be about 2.8 times
weaker than the falling one. Two 0.75 um fingers at each position raise the
pull-up to 94 uA, which brings the ratio to about 1.9 for 30 % more gate on
each input.


4. C2, ersa_xor2_1
------------------

The XOR2 passes A or its inverse onto an internal node through two
transmission gates steered by B and its inverse, and an output inverter
restores the level and drives X from the rails. The internal node net_xn
holds the XNOR of A and B. The devices are listed below.

===========  ===========  ==========  =======================================================
Device       Gate         Width (um)  Purpose
===========  ===========  ==========  =======================================================
XNAI, XPAI   A            0.42, 0.64  inverter on A, gives net_an
XNBI, XPBI   B            0.42, 0.64  inverter on B, gives the inverse steering signal net_bn
XNT1, XPT1   B, net_bn    0.42, 0.64  transmission gate passing A to net_xn while B = 1
XNT2, XPT2   net_bn, B    0.42, 0.64  transmission gate passing net_an to net_xn while B = 0
XNO, XPO     net_xn       0.65, 1.0   output inverter, drives X
===========  ===========  ==========  =======================================================

Net_xn loads only the output inverter, so the pass devices and both input
inverters are the small pair of section 2. This keeps the diffusion and
gate that A and B present low. The output inverter has inv_1's widths.


5. C3, ersa_mux2_1
------------------

The mux passes A0 or A1 onto the internal node net_m through two
transmission gates steered by S and its inverse. Two inverters restore the
level and drive X from the rails without inverting it. The devices are
listed below.

===========  ===========  ==========  =====================================================
Device       Gate         Width (um)  Purpose
===========  ===========  ==========  =====================================================
XNSI, XPSI   S            0.42, 0.64  inverter on S, gives the inverse steering signal net_sn
XNT0, XPT0   net_sn, S    0.42, 0.64  transmission gate passing A0 to net_m while S = 0
XNT1, XPT1   S, net_sn    0.42, 0.64  transmission gate passing A1 to net_m while S = 1
XNR, XPR     net_m        0.42, 0.64  first restoring inverter, gives net_mn
XNO, XPO     net_mn       0.65, 1.0   output inverter, drives X
===========  ===========  ==========  =====================================================

Net_m loads only the first restoring inverter, so the pass devices are the
small pair of section 2 and A0 and A1 see little diffusion. The output
inverter has inv_1's widths and is driven with a fanout of about 1.6.


6. C4, ersa_nand3_1
-------------------

The NAND3 has a three-high nfet stack and three parallel pfets. Its devices
are listed below.

===========  =====  ==========  ======================================================
Device       Gate   Width (um)  Purpose
===========  =====  ==========  ======================================================
XNA          A      1.0         top of the pull-down stack, drain on Y
XNB          B      1.0         middle of the pull-down stack
XNC          C      1.0         bottom of the pull-down stack, source on VGND
XPA          A      1.0         pull-up from VPWR to Y
XPB          B      1.0         pull-up from VPWR to Y
XPC          C      1.0         pull-up from VPWR to Y
===========  =====  ==========  ======================================================

The netlist gives the reason for its 1.0 um stack nfets, that three in
series pull down about twice as slowly as a 0.65 um inverter nfet rather
than three times. That estimate scales resistance with width. In a DC run
like those of section 2 the stack carried 207 uA against the 296 uA of the
inverter nfet, so it pulls down about 1.4 times as slowly.


7. C5, ersa_einvn_1
-------------------

The tristate inverter is a clocked inverter. The enable devices sit at the
rails and the A devices next to Z, as in the kit's ebufn_1, so that the TE_B
edge does not couple into Z. An edge of A couples into a floating Z through
the A devices. The devices are listed below.

=============  ======  ==========  ====================================================
Device         Gate    Width (um)  Purpose
=============  ======  ==========  ====================================================
XNEI, XPEI     TE_B    0.42, 0.64  inverter on TE_B, gives the enable net_te
XPEF1, XPEF2   TE_B    2 x 0.75    enable pull-up from VPWR to net_p
XPAF1, XPAF2   A       2 x 0.75    pull-up from net_p to Z
XNA            A       0.65        pull-down from Z to net_n
XNE            net_te  0.65        enable pull-down from net_n to VGND
=============  ======  ==========  ====================================================

The pfet stack follows the last rule of section 2, as in the AOI22, and
drives 94 uA against the 176 uA of the nfet stack. The TE_B inverter drives
only the gate of XNE and is the small pair.


8. C6, ersa_buf_4
-----------------

The buffer is two inverters. The output stage is four times the kit's
inv_1, drawn as four nfet and four pfet fingers. The devices are listed
below.

=============  ======  ==========  ==========================================
Device         Gate    Width (um)  Purpose
=============  ======  ==========  ==========================================
XN1, XP1       A       0.42, 0.64  input inverter, gives net_an
XNO1 to XNO4   net_an  4 x 0.65    output pull-down, 2.6 um in all
XPO1 to XPO4   net_an  4 x 1.0     output pull-up, 4.0 um in all
=============  ======  ==========  ==========================================

The input inverter is the small pair. A transient at tt, 25 C and 1.8 V
measured the input charge of each stage. A presents 1.3 fF against 2.1 fF
for an inverter of inv_1's widths, and the input inverter drives the 8.2 fF
of the output stage. That fanout of 6.2 equals the output stage's own
effort at a load of about 50 fF, a typical load for a drive-4 cell.


9. Checks
---------

Each cell was read with `python3 -m ersa arcs` without `--outputs`. All six
gave the function of section 1 by truth table, C5 gave `three_state` TE_B,
and the arc groups are listed below.

=====  ===========================================================================
Cell   Arc groups
=====  ===========================================================================
C1     each input negative_unate, three side states each
C2     A and B binate, each split into a positive_unate and a negative_unate group
C3     A0 and A1 positive_unate, S split into positive_unate and negative_unate
C4     each input negative_unate, one side state each
C5     A negative_unate, TE_B three_state_enable and three_state_disable
C6     A positive_unate
=====  ===========================================================================

A DC operating point of every input vector of every cell was run in ngspice
at tt, 25 C and 1.8 V with the outputs unloaded, 42 vectors in all. Every
driven output came within 0.1 uV of its rail, against a bound of 10 % of
VDD, and so did every internal node that drives a gate. Where TE_B = 1,
Z of C5 was held at 0.2 V and at 1.6 V, and the cell drew at most 3.7 pA
from it. These DC decks are not kept in the repository. tests/test_cells.py repeats the reading, function
and arc checks on every change.

A0 and A1 of the mux and A of the XOR2 drive transmission-gate diffusion,
so their input capacitance depends on the steering input and an input
driver also charges the internal node. The output load does not reach them
behind the restoring stage. The path check of case 3 of the ERSA design
review table (section 2) times each input with an inv_1 driver. It is not
built into CI yet, but the written library already misses the 10 % of A4
on such paths. Runs outside CI, not committed, timed the committed CI
library in OpenSTA against the same circuit in ngspice at tt, with the
kit's inv_1 driving. They found two causes.

* ersa_xor2_1 A driven with B low. The Liberty carries A's largest
  capacitance, that of B high, and with B low A presents much less.
* The data and enable stages of ersa_einvn_1 and the kit's ebufn_1 at
  light loads. OpenSTA adds the output's own capacitance to a load that
  the tables already hold (design review, row T6).
