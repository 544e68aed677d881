nemora_cosine, first cut
========================

1. Design
---------

nemora_cosine gives an output current with a centre lobe above a DC level and a
shallower surround below it, against the differential input dV = in_p - in_n. A
Delbrueck bump gives Ibump(dV). A replica of the bump, whose inputs are both held at
vc, gives the constant reference Iref = r Ibump(0). An nMOS current correlator of
ratio 2 on the diodes of Ibump and Iref sinks 2 Ibump Iref / (Ibump + Iref) from the
output, while a copy of the bump correlator sources Ibump into it, so that

    Iout - Idc = Ibump (Ibump - Iref) / (Ibump + Iref)

which is the comparator law of the plan for matched subthreshold slopes. This
current-mode comparator needs no differential pair, so it has no headroom problem at
nA levels, and the law holds as long as the nMOS correlator stays in weak inversion.
The DC level Idc is a fixed mirror of ibias (NDC, PDC and PDO).

vdc steers a trim correlator of the replica (S = 0.05) through the pMOS pair
PSTC/PSTD, which compares vdc with vc. The half that passes PSTC adds to Iref, so vdc
trims r between 0.35 and 0.45 times the bump's S (0.5). At slow_cold, vdc = vdd/2 =
1.5 V lies below vc, so the trim is off, and at fast_hot it is on. r is therefore
smallest at the narrowest corner, which widens the centre lobe where the bump is
narrowest.

The cell's pins are listed in the following table.

=======  ======  ===================================================================
Pin      Kind    Function
=======  ======  ===================================================================
vdd      supply  3.3 V supply
vss      supply  ground and substrate
in_p     input   differential input V1
in_n     input   differential input V2
vc       input   centre voltage of the replica's inputs
vdc      input   lobe balance, trims Iref, nominally vdd/2
ibias    input   100 nA sunk into the diode NBIAS
iout     output  output current into a node held near vdd/2
=======  ======  ===================================================================

The replica's output node ``nref`` and the bump's diode node ``nbump`` are labelled
in the top cell, so that the benches can probe them on the extracted netlist.

2. Hand calculation of the first cut
------------------------------------

The sizes in designs/cosine.json come from the hand calculation below. The pair
length and the replica's S were then set after short ngspice runs of the schematic
at tt, slow_cold and fast_hot, and the record says so.

The tail of each pair is a 1:1 mirror of ibias, so Ib = 100 nA and each limb carries
50 nA at balance. The bump correlator has S = 0.5 (each of its two stacks is a quarter
of the 6/1.5 um diode's W/L), so its peak is S Ib / 4 = 12.5 nA. The ngspice run of
the bump core at tt gives 11.8 nA.

The replica's S at the nominal vdc is 0.225 (0.2 from its fixed stacks and half of
the trim's 0.05), so r = 0.45. The plan's law then gives a centre peak of
12.5 (1 - r) / (1 + r) = 4.7 nA and a surround of 17.2 r (1 + r) / (1 - r) = 20 %
of the peak. With the trim off (r = 0.40) the law gives 16 %, and with the trim on
(r = 0.50) it gives 26 %.

The bump width follows the inversion level of the input pair. A 0.3/5 um pair gives
about 230 mV at tt. The pair of the first cut is two series 0.3/8 um halves, which
widen the bump to about 400 mV at tt and put the deepest surround beyond 300 mV at
every corner. With the surround minimum between 200 and 300 mV, the step from 200 to
300 mV changed the output by only 0.1 nA at slow_cold and was then far slower to
settle to 1 % of that change than the 50 us limit.

The offset budget takes the pair's sigma of delta VT as 7 mV um / sqrt(0.3 x 16 um2)
times the square root of 2, which is 4.5 mV, plus the loads and correlators referred
to the input, which a wide bump enlarges.

The supply current is the two tails (200 nA), the bump and its copy (2 x 12 nA), the
replica (about 5 nA), the DC leg NDC (about 50 nA) and Idc (about 18 nA), so about
0.29 uA.

3. Figures of the first whole run
---------------------------------

The table below gives the figures of the whole sign-off run of this first cut,
``signoff run signoff/cosine.toml``, which took eight minutes on six cores, faults
included. The benches ran on the netlist that signoff extracted from the layout.
Each figure is the worst over the three corners, or over the 40 mismatch samples
where the row has samples.

Note that the mismatch figures move when the layout changes. The extracted netlist
lists its devices in another order, so each seed's draw lands on other devices. An
earlier placement of the same circuit, 1535 um2 with longer dummies, gave 24.6 mV
for peak_offset, 9.3 % for surround_mismatch, 209 mV for fwhm_mismatch and 2.37 nA
for centre_peak_mismatch.

==========================  ===========  ===================  =========
Row                         Limit        Worst                Where
==========================  ===========  ===================  =========
supply_current              <= 2 uA      0.295 uA             fast_hot
fwhm                        120-400 mV   259.8 to 262.7 mV    all
peak_offset                 +-45 mV      29.4 mV              slow_cold
centre_peak                 >= 1 nA      3.55 nA              fast_hot
surround                    >= 5 %       14.2 %               slow_cold
surround_mismatch           >= 5 %       6.8 %                typical
settling                    <= 50 us     6.1 us               slow_cold
area                        <= 2500 um2  1500.7 um2           layout
fwhm_mismatch (own)         120-400 mV   190.3 to 307.7 mV    typical
centre_peak_mismatch (own)  >= 1 nA      2.18 nA              typical
area_stretch                <= 1200 um2  1500.7 um2 (missed)  layout
vdc_asymmetry (stretch)     >= 2         2.17                 fast_hot
==========================  ===========  ===================  =========

The stretch row area_stretch is missed. The first cut keeps a dummy at each row end,
a channel of Metal2 tracks between every two rows, and an n-well that reaches 1.3 um
beyond its ties, because the kit's ntap1 draws its own nBuLay, which must lie inside
the buried layer that the deck derives from the n-well.

The planted faults of the same run are listed in the following table.

=========================  ===================  =====================================================
Fault                      Entry                Result
=========================  ===================  =====================================================
replica S equal to bump's  spec:surround        escapes (122 % to 1.5e7 %), listed in signoff/pending
replica S equal to bump's  spec:fwhm            caught, 78.9 mV at typical
replica S equal to bump's  spec:centre_peak     caught, 1.5e-5 nA at fast_hot
PBCA2 four times wider     spec:supply_current  escapes (0.276 to 0.299 uA), listed
PBCA2 four times wider     spec:fwhm            escapes (306 to 346 mV), listed
PBCA2 four times wider     spec:peak_offset     caught, 91.6 mV at fast_hot
PBMA2 four times wider     spec:peak_offset     escapes (33.1 mV at fast_hot), listed
vc shorted to iout         lvs                  caught, the ports vc and iout are shorted
a gate contact opened      lvs                  caught, the gate of NCA1 floats
a poly spacing cut         drc                  caught, Gat.b on the four two-finger diodes
S dropped from the law     fitcheck command     caught, fitcheck: FAIL
=========================  ===================  =====================================================

The fault on PBMA2 escapes because the output's peak follows the copy of the bump
correlator (PBCA1 to PBCB2), which sources Ibump into iout. The correlator that feeds
the diode NDB only sets the comparator's subtraction, so a gain error there moves the
peak by about a quarter as much.

4. Layout
---------

``nemora layout cosine`` places the kit's nmosHV and pmosHV PCells in seven rows
(bias, the two halves of the input pairs, the comparator, and three pMOS rows), with
a dummy at each row end and an ntap1 tie at each end of a pMOS row. Each gate gets a
poly strap with contacts above its fingers. Sources and drains drop Metal1 stubs into
the channel below their row and gates rise into the channel above, where each net
takes one Metal2 track. Nets that reach more than one channel are joined by Metal3
columns. Four ptap1 bars, joined at the corners, close a substrate ring around the
cell. Every pin and the probes nref and nbump are labelled on Metal2 in the top cell.
