=====================
Exsumma Specification
=====================

1 Library
=========

Exsumma is a library of one-bit full-adder cells for the IHP SG13G2 PDK. The cells run from 1.2 V and use the
kit's sg13_lv devices. Every cell is double height (7.56 um, two rows of 3.78 um) on the site ExsDoubleSite and is
placed in the same rows as the kit's single-height cells. A cell must sit on an even row, where the row's lower
rail is VSS. OpenROAD makes the double-height rows when ExsDoubleSite is given as an additional site
(ADDITIONAL_SITES in the flow's floorplan step).

The library rebuilds the method of the review "Comprehensive study of 1-Bit full adder cells: review, performance
comparison and scalability analysis" (SN Applied Sciences, 2021) on a process that can be taped out. Each
architecture is judged the way the review judges it, but on extracted layout and at a typical and a slow corner.
The review's 45 nm figures are context and never a pass mark.

2 Cell template
===============

The template is the kit's single-height row stacked with its mirror image. The lower row is the kit's row, and the
upper row is the same row flipped about its own centre line (y = 5.67). The origin is the lower left corner of the
cell, W is the cell width, and all values are in um. Design rules come from the kit's "SG13G2 Layout Rules"
document and its KLayout deck.

2.1 Layers
----------

The template and the cells are drawn on the kit layers below.

=====  ==========  ========  =========================
Layer  Kit name    Purpose   Use
=====  ==========  ========  =========================
1/0    Activ       drawing   devices and taps
5/0    GatPoly     drawing   gates and row crossings
6/0    Cont        drawing   contacts
8/0    Metal1      drawing   rails, wiring and pins
8/2    Metal1      pin       pin shapes
8/25   Metal1      text      pin labels
14/0   pSD         drawing   p+ implant
31/0   NWell       drawing   PMOS well
189/4  prBoundary  boundary  cell outline
=====  ==========  ========  =========================

2.2 Rails and taps
------------------

Every cell contains the shapes below, whatever its function.

=============================  =====  ==================  ==============
Shape                          Layer  x (um)              y (um)
=============================  =====  ==================  ==============
Boundary                       189/4  0 to W              0 to 7.56
VSS rail, lower                8/0    0 to W              -0.22 to 0.22
VSS rail, upper                8/0    0 to W              7.34 to 7.78
VDD rail                       8/0    0 to W              3.56 to 4.00
Substrate tap, lower           1/0    0 to W              -0.15 to 0.15
Substrate tap, upper           1/0    0 to W              7.41 to 7.71
Substrate tap implant, lower   14/0   -0.07 to W+0.07     -0.18 to 0.18
Substrate tap implant, upper   14/0   -0.07 to W+0.07     7.38 to 7.74
Well tap                       1/0    0 to W              3.63 to 3.93
NWell                          31/0   -0.24 to W+0.24     1.75 to 5.81
PMOS implant, lower            14/0   -0.07 to W+0.07     1.76 to 3.60
PMOS implant, upper            14/0   -0.07 to W+0.07     3.96 to 5.80
=============================  =====  ==================  ==============

The substrate taps under the outer VSS rails and the well tap under the VDD rail are continuous, so no tap or
endcap cell is needed and a row of Exsumma and kit cells is tied everywhere. The well tap Activ carries no pSD,
because it is n-type, and it is broken only where a net crosses between the rows.

2.3 Gate bands
--------------

The Activ of every device lies wholly inside the band of its row and type given below. A device wider than the
widest finger of its band is folded into fingers.

============  ======  ============  ==================
Band          Device  y (um)        Widest finger (um)
============  ======  ============  ==================
Lower NMOS    nmos    0.48 to 1.44  0.96
Lower PMOS    pmos    2.06 to 3.30  1.24
Upper PMOS    pmos    4.26 to 5.50  1.24
Upper NMOS    nmos    6.12 to 7.08  0.96
============  ======  ============  ==================

The bands are the ranges in which the kit's own cells place their gates. They keep every device clear of the
kit's NW.c, NW.d, pSD.i, pSD.j and Act.b rules.

2.4 Site, wiring and pins
-------------------------

The remaining rules of the template are listed below.

=================  ==================================================================
Item               Rule
=================  ==================================================================
Site               ExsDoubleSite, CLASS CORE, 0.48 by 7.56, SYMMETRY X Y
Cell width         a multiple of the site width
Transistors        length 0.13, width a multiple of 0.01 and at least 0.15
Tap contacts       Cont squares of 0.16 centred at x = 0.24 + 0.48k on the rail centre
                   lines (y = 0, 3.78, 7.56), wherever the tap Activ encloses them by 0.07
Well tap density   at least one contacted well tap for every two site columns of width
Row crossing       GatPoly only, through a gap in the well tap, at least 0.07 from any Activ
                   and from the cell edge, where the neighbour's well tap begins
Pins               Metal1 drawing with pin and label shapes, each pin shape at least 0.26
                   tall and at least 0.71 long in x
Inner wiring       Metal1, and a Metal2 strap under OBS only where no GatPoly crossing serves
=================  ==================================================================

The VDD rail and the well tap span the full width of the cell, so Metal1 cannot pass between the rows, and GatPoly
laid over the tap Activ would form a device. A net therefore crosses in GatPoly through a gap in the well tap. One
poly line can then gate a column of four devices, one in each band.

The router's Metal2 tracks run at a 0.42 um pitch in x from the die origin, which is not a multiple of the site
width. The pin length leaves room for Via1 landings on two adjacent tracks whatever the offset of the cell to the
tracks.

3 Corners
=========

Every cell is judged at both corners below on every run.

======  =======  =======  ===============  ========================
Corner  Process  VDD (V)  Temperature (C)  Resistors and capacitors
======  =======  =======  ===============  ========================
tt      tt       1.20     25               typical
ss      ss       1.08     125              wcs
======  =======  =======  ===============  ========================

The fast corner is planned for Release 3, where hold timing of the block needs it.

4 Cells
=======

Release 1 contains the five cells below. Port names follow the kit, with the outputs first in the CDL, then the
inputs, then VDD and VSS. In the functions, ^ is exclusive OR, ! is inversion and maj is the majority of three.

===============  ==================================  =====================  =======  =================================
Cell             Function                            Ports (CDL order)      Devices  Output stage
===============  ==================================  =====================  =======  =================================
exs_fa_mirror_1  S = A^B^CI, CO = maj(A,B,CI)        CO S A B CI VDD VSS    28       static inverters
exs_fa_mirror_2  as exs_fa_mirror_1                  CO S A B CI VDD VSS    28       static inverters, twice the drive
exs_fa_tg_1      as exs_fa_mirror_1                  CO S A B CI VDD VSS    20       transmission gates
exs_fa_cin_n_1   S = A^B^!CI_N, CO = maj(A,B,!CI_N)  CO S A B CI_N VDD VSS  28       mirror core nodes
exs_fa_con_n_1   S = A^B^CI, CO_N = !maj(A,B,CI)     CO_N S A B CI VDD VSS  26       S inverter only
===============  ==================================  =====================  =======  =================================

exs_fa_cin_n_1 and exs_fa_con_n_1 form the alternating-polarity chain, with exs_fa_con_n_1 on the even bits and
exs_fa_cin_n_1 on the odd bits. exs_fa_con_n_1 drives CO_N straight from its mirror carry stage, and the next bit
takes it as CI_N. exs_fa_cin_n_1 inverts A and B locally, so its mirror core produces CO and S in true polarity
with no inverter in the carry path. Each carry hop is therefore one inverting stage.

Release 2 brings the library to eleven cells with exs_fa_hpsc_1 (hybrid pass-transistor XOR-XNOR with a static CMOS
output stage), exs_ha_1, exs_xor3_1, exs_maj3_1, exs_pg_1 (P = A^B, G = A&B) and exs_cmp42_1 (4:2 compressor). The
release after Release 3 adds carry-lookahead and carry-select cells (exs_cla4_1 and exs_csel4_1). GDI adders are
left out because their body connections do not map onto this bulk process, and every cell datasheet says so.

4.1 Cell registry
-----------------

Each cell folder holds a registry record, cells/CELL/cell.toml, beside the schematic and the layout recipe.
``exsumma.registry`` reads the records. The bench decks (section 8), the RTL of exs_demo (section 9) and the
sign-off entries of the cells and benches are written from them, and the sizing sweep (section 6.4) takes its plan
from them. A record holds the keys below. The keys function, tag and colour must be given, and any other key is
refused.

=========  ========================================================================================================
Key        Meaning
=========  ========================================================================================================
function   Function class: full_adder, half_adder, xor3, maj3, pg or compressor_4_2
tag        Bench tag, which names the cell's benches (fig2c_TAG) and is held by one cell only. The tag kit is kept
           for the kit reference
carry_in   Carry input pin of a full adder, CI or CI_N
carry_out  Carry output pin of a full adder, CO or CO_N
chain      Chain tag of a full adder, the bench tag where it is not given
benches    Bench kinds run for the cell, out of fig2c, fanout and chain
goals      Goals of section 5 that belong to the cell
colour     Plot colour of the cell, as #rrggbb in lower case, held by one cell only
liberty    false for a cell that is drawn and signed off but not characterised yet, true where it is not given
sweep      Sizing sweep: circuit, drive, benches and references, goals, cost, table columns, grid of widths and the
           points confirmed on extracted layout
=========  ========================================================================================================

The carry pins and the chain tag belong to full adders only, and a cell of another class has no chain bench. Full
adders that share a chain tag form one ripple chain, which holds at most one cell for each carry-input polarity, so
exs_fa_con_n_1 and exs_fa_cin_n_1 can share the chain tag alt. A chain of both polarities takes the cell of the
true carry input on bit 0 and alternates with no inverter between the bits, so it must have an even number of bits
and its last carry comes out true. ``exsumma.registry`` refuses an odd length and a chain that starts on the cell of
the inverted carry input.

A cell whose record says liberty = false is left out of the characterisation, the Verilog specify blocks and
exs_demo, and its functional model is committed as written. exs_fa_con_n_1 and exs_fa_cin_n_1 are such cells until
their Liberty is written.

``python -m exsumma.registry`` writes the [[cell]] entry of every cell, with the port order of its CDL, and the
[[bench]] entry of every deck, longest bench first, into signoff/cells.toml, which signoff/exsumma.toml includes. A
[[rebuilt]] entry of the sign-off configuration holds that file equal to a fresh build.

5 Limits
========

The specification's limits (benches, figures, bounds and goals) are the locked file signoff/exsumma.limits.toml,
which signoff/exsumma.toml includes. A bench row must hold at both corners on the extracted netlists. Binding rows
and goals gate signoff, while a stretch row is printed and gates nothing. The table below summarises the limits by
bench. TAG is the bench tag of the cell (section 4.1), which is its name without the exs_fa\_ prefix. The tag kit
stands for the kit reference adder and alt for the alternating chain, and N is the chain length in bits. A row of
the kind "stretch, reference" is a stretch row in the limits that exsumma.reference judges as a bound, as described
below the table.

+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| Figure                        | Applies to                                   | Bound                          | Kind               |
+===============================+==============================================+================================+====================+
| Fig. 2c bench (fig2c_TAG)                                                                                                          |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| errors                        | every cell                                   | max 0                          | binding            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| errors                        | kit                                          | max 0                          | stretch, reference |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| swing_pct                     | every cell                                   | min 90 %                       | binding            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| swing_pct                     | kit                                          | min 90 %                       | stretch, reference |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| delay_ps                      | mirror_1, mirror_2, con_n_1                  | max 320 ps                     | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| delay_ps                      | cin_n_1                                      | max 380 ps                     | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| delay_ps                      | tg_1, kit                                    | max 400 ps                     | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| power_uw                      | every cell and kit                           | max 20 uW                      | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| pdp_aj                        | every cell and kit                           | max 3000 aJ                    | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| Fan-out sweep (fanout_TAG)                                                                                                         |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| errors                        | every cell                                   | max 0                          | binding            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| errors                        | kit                                          | max 0                          | stretch, reference |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| swing_pct                     | every cell                                   | min 90 %                       | binding            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| swing_pct                     | kit                                          | min 90 %                       | stretch, reference |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| delay_fo4_ps to delay_fo64_ps | every cell and kit                           | max 2000 ps                    | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| Ripple chains (chainN_TAG, bounds for N = 4, 8, 16, 32 in that order)                                                              |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| alive                         | mirror_1, mirror_2, alt                      | min 1                          | binding            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| alive                         | kit                                          | min 1                          | stretch, reference |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| alive                         | tg_1                                         | min 1                          | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| swing_pct                     | mirror_1, mirror_2, tg_1, alt, kit           | min 90 %                       | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| delay_ps                      | mirror_1, mirror_2, tg_1, alt, kit           | max 2000, 4000, 8000, 16000 ps | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| power_uw                      | mirror_1, mirror_2, tg_1, alt, kit           | max 80, 160, 320, 640 uW       | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| pdp_fj                        | mirror_1, mirror_2, tg_1, alt, kit           | max 160, 640, 2560, 10240 fJ   | stretch            |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| Area goals                                                                                                                         |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| area_um2                      | exs_fa_mirror_1                              | max 38.1 um2                   | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| area_um2                      | exs_fa_mirror_2                              | max 45.4 um2                   | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| area_um2                      | exs_fa_tg_1                                  | max 30.5 um2                   | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| area_um2                      | exs_fa_cin_n_1                               | max 38.1 um2                   | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| area_um2                      | exs_fa_con_n_1                               | max 36.3 um2                   | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| Ratio goals                                                                                                                        |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| mirror_1_speedup              | fig2c delay_ps, kit over mirror_1            | min 1.15                       | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| mirror_1_pdp_gain             | fig2c pdp_aj, kit over mirror_1              | min 1.3                        | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| mirror_2_fo64_gain            | fanout delay_fo64_ps, kit over mirror_2      | min 1.5                        | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| mirror_2_drive_gain           | fanout delay_fo64_ps, mirror_1 over mirror_2 | min 1.4                        | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| chain32_mirror_1_speedup      | chain32 delay_ps, kit over mirror_1          | min 1.1                        | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| chain32_alt_speedup           | chain32 delay_ps, kit over alt               | min 1.8                        | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+
| chain32_alt_pdp_gain          | chain32 pdp_fj, kit over alt                 | min 1.5                        | goal               |
+-------------------------------+----------------------------------------------+--------------------------------+--------------------+

The benches are defined in section 8. The rows of exs_fa_mirror_1, exs_fa_mirror_2, the alternating chain and the
kit reference are judged in every CI run. The rows of exs_fa_tg_1, which is not drawn yet, and the Fig. 2c and
fan-out rows of exs_fa_con_n_1 and exs_fa_cin_n_1, whose benches are not written yet, stay on the pending list.
exs_fa_cin_n_1 as drawn fails the swing row of the fan-out bench at FO64 at tt and ss, because its S output has no
inverter.
Every row of the kit reference is a stretch row in the limits, because signoff refuses a binding row on a bench that
holds only kit cells. Instead, ``exsumma.reference`` judges in ``make check`` each kit row whose figure is binding
for the library's cells on the same bench. These are the errors and swing_pct rows of the Fig. 2c and fan-out
benches and the alive row of each chain length, 8 rows in all. Each is judged on its figure in the report of the
sign-off run (figure spec.ROW of build/signoff/exsumma/report.json), which signoff gives as the worst of tt and ss,
and a row that misses its bound or has no figure in the report fails ``make check``. The report holds no figure of a
single corner, so the figures at tt and at ss are printed beside each verdict from the post logs of the kit's
benches, and they do not change it.

6 Mirror adders
===============

exs_fa_mirror_1 and exs_fa_mirror_2 are the 24-transistor mirror adder followed by two static output inverters.
Both are drawn by one recipe, ``exsumma.mirror``, as a function of their device widths, and each cell's
layout.py gives only its widths and finger counts. The carry stage, the CO inverter and the S inverter are placed
in the lower row, and the sum stage in the upper row. The CI devices and the CO inverter share the island of the
carry stage, so they take its widths.

Five nets cross between the rows in GatPoly. In exs_fa_mirror_1, CO_N, B, A and CI cross side by side at x = 0.60
to 2.13, and S_N crosses at x = 4.20. CO_N leaves the carry stage as the gate of the CO inverter and continues
upward as the gate of the sum stage's CO_N devices. A, B and CI each gate one device in every band on their
crossing column, and S_N comes down from the sum stage to the gate of the S inverter. Each input has a second gate
in each row, which is joined to its crossing as follows.

=====  ==========================================  ==========================================
Net    Lower row                                   Upper row
=====  ==========================================  ==========================================
A      the A pin, Metal1 above the lower PMOS      GatPoly strap above the upper NMOS
B      GatPoly strap below the lower NMOS          the B pin, Metal1 between the two bands
CI     one gate only                               GatPoly strap below the upper PMOS
=====  ==========================================  ==========================================

The series stack of the sum stage has CI next to S_N, so that a late carry switches the device nearest the output.
The SUM_P and SUM_N nodes of the sum stage are joined by Metal1 straps that run beside the islands where the
devices are narrow, so the sum stage can be made as small as 0.30 um. The pins lie on Metal1 bars that meet the
template's pin rule. CO, S, A and CI are in the lower row, and B in the upper row.

6.1 Folding
-----------

A folded inverter has two fingers of the same width side by side, which share their output contact. The CO
inverter of exs_fa_mirror_2 takes a second CO_N gate at the left end of the carry island, and everything to its
right moves by one gate pitch of 0.51 um. The S inverter takes a second S_N gate at the right end of its island.
Each second gate is joined to its crossing by a GatPoly strap below the lower NMOS. The cell widths that follow
are given below.

==========  ===========  =====  ===========
CO fingers  S fingers    Sites  Width (um)
==========  ===========  =====  ===========
1           1            10     4.80
1 or 2      2 or 1       11     5.28
2           2            12     5.76
==========  ===========  =====  ===========

The well tap keeps five contacts outside the crossings in a 10-site cell and seven in a 12-site cell, against the
five and six that they need.

6.2 Width range
---------------

The recipe draws the widths below, in steps of 10 nm, and refuses any other. Each bound is set by the Metal1 or
GatPoly that runs beside the island, as the table says.

==========================  ==============  ==============================================================
Width                       Range (um)      Bound set by
==========================  ==============  ==============================================================
Carry stage NMOS            0.72 only       CARRY_N strap above the VSS contacts, B strap below the island
Carry stage PMOS            0.72 to 0.93    CO pin below the VDD contacts, A contacts above the island
Sum stage NMOS              0.15 to 0.64    Act.a on pads, CI gate ends below the A strap
Sum stage PMOS              0.15 to 0.74    Act.a on pads, SUM_P and S_N contacts below the B pin
S inverter NMOS finger      0.30 to 0.96    lower NMOS band
S inverter PMOS finger      0.30 to 1.24    lower PMOS band
==========================  ==============  ==============================================================

Six cells drawn in a scratch copy of the project on 2026-12-20, in both finger counts and between them at every
bound of the table, were judged by ``signoff run --only drc,lvs,abutment,lef``, which found them clean. Two earlier
bounds failed there and were narrowed: a carry PMOS of 0.97 um moved the A pin to 0.18 um from the VDD rail, where
M1.e asks 0.22 um beside a run over 1 um, and a sum PMOS of 0.79 um brought the SUM_P contacts within 0.13 um of
the B pin (M1.b). The tests of exsumma.mirror draw every bound and refuse one step past it.

A device narrower than 0.30 um cannot hold a contact on its own Activ. The layout generator then widens each
contacted region of the island into a pad of 0.30 um, on the side that the recipe names, and keeps the pad 0.07
um from the gate (Gat.d). A contacted region between two padded gates therefore needs a gate pitch of 0.57 um. The
mirror recipe uses pads where a sum width is below 0.30 um. The sum stage then moves to columns of its own, and
CO_N, B, A and CI step across in the lane of the CI strap, so the cell keeps its 10 sites. The generator's tests
build every pad at its limit and refuse it 5 nm past, and a scratch cell with 0.15 um devices on pads of both sides
passes signoff's drc and lvs in every test run. Probe cells of the mirror recipe at sum widths of 0.15/0.15,
0.15/0.29, 0.29/0.15, 0.64/0.15 and 0.15/0.74 um, and at every sum stage of the sweep of section 6.4, passed
``signoff run --only drc,lvs,lef`` in a scratch copy of the project on 2026-12-20.

6.3 Widths
----------

The widths of both cells are given below, at the single length of 0.13 um. Each is the pick of the sizing sweep
of section 6.4.

=========================  ===============  ===============
Devices                    exs_fa_mirror_1  exs_fa_mirror_2
=========================  ===============  ===============
Carry stage and CI, n/p    0.72/0.92        0.72/0.92
CO inverter, n/p           0.72/0.92        2 x 0.72/0.92
Sum stage, n/p             0.30/0.40        0.30/0.40
S inverter, n/p            0.48/0.62        2 x 0.48/0.62
Sites                      10               12
Area (um2)                 36.29            43.55
=========================  ===============  ===============

exs_fa_mirror_1 stays at 10 sites. A 9-site cell was ruled out from the geometry below, without drawing it. Its
lower row holds seven gate columns in two islands, which end at x = 4.605 um and with the 0.105 um edge margin need
4.71 um, against the 4.32 um of 9 sites. One island would save the gap between them, but its diffusion path takes
the S inverter only beside a folded CO inverter. That island holds eight gate columns in at least 4.18 um, even
with the uncontacted region at its least pitch, and leaves 0.07 um at each cell edge, less than the 0.105 um that
abutment needs.

6.4 Sizing sweep
----------------

The widths are chosen by ``exsumma.sweep`` (``make sweep``, outside CI). It runs a grid of fixed steps on the
schematic netlist of the cell, with every kit cell of the benches (drives, loads and the kit reference) taken from
the kit's own SPICE netlists, so schematic is compared with schematic. Each point is judged at tt and ss. The
table of every point, with its figures and verdict, is kept beside the cell as cells/exs_fa_mirror_1/sweep.rst and
cells/exs_fa_mirror_2/sweep.rst, and each names its generator.

A sweep cut short resumes from its finished runs. A run is read back in place of a new one only where its key
matches, and the key is a SHA-256 digest of the deck, the ngspice init text, the netlist of every cell in the deck
and the kit model files that the run loads: the library files that the deck's .lib line reads with all that they
include, in every section because ngspice reads a library file whole, and the OSDI models that the init text loads.
A model file that cannot be found fails the run. Each run records the UTC date and time at which its figures were
written and the commit of HEAD in the repository that holds the cell folders, marked with uncommitted changes where
git lists a changed file in the cell folders. A run read back keeps the record of the run that made it. The Runs
section of each sweep table gives the dates of its first and last runs and the commits of their cells. The
committed sweep tables were written before runs recorded their date and commit, and say so, so the runs behind them
are named below by their date and by the commit that added each table.

For exs_fa_mirror_1 the grid holds the carry stage at 0.72/0.92 um, the widest that the recipe draws, and covers
the sum stage from 0.15/0.20 to 0.30/0.40 um in four steps, the first three on pads, and the S inverter (0.48/0.62
and 0.72/0.92 um), 8 points in all. Each point runs the Fig. 2c bench and the 32-bit chain. A point holds when the
binding rows of both benches and chain32_mirror_1_speedup are met at both corners, and mirror_1_pdp_gain, which the
cell met before the sweep, is judged with the binding rows. The pick is the holding point of least Fig. 2c PDP at
tt. No point reached the chain goal, so the pick is the drawable point of greatest worst-corner chain speedup. For
exs_fa_mirror_2 the core of that pick, as confirmed on extracted layout (section 6.5), is kept, both inverters are
folded into two fingers and the S inverter finger is swept (0.48/0.62, 0.72/0.92 and 0.96/1.24 um). Each point runs
the Fig. 2c and fan-out benches, and holds when their binding rows and the two FO64 goals are met at both corners.

The sweeps of 2026-12-20 on the project machine are summarised below (schematic figures, worst corner). The
exs_fa_mirror_2 table was committed with bf04173, and the exs_fa_mirror_1 table with 5d11737.

===============  ===========  ======================================  ==========================  ============
Cell             Points       Pick                                    Figures of the pick         Wall time
===============  ===========  ======================================  ==========================  ============
exs_fa_mirror_1  8, 36 runs   point 0, best chain (sum stage          chain32 speedup 0.995,      about 58 min
                              0.15/0.20 um)                           Fig. 2c PDP 1,994 aJ at tt  on 3 workers
exs_fa_mirror_2  3, 16 runs   point 0, least PDP                      FO64 gain 1.84, drive       310 s on 8
                                                                      gain 1.62                   workers
===============  ===========  ======================================  ==========================  ============

The mirror_1 sweep shared the machine with the pair's sweep of section 6.6, and its table was written again from the
finished runs once the recipe drew sum stages on pads, so the table gives the wall time of that second pass. The sum
stage carries most of the chain's gain, because it loads the carry output of every bit with four CI gates and the
CO_N node with two. Shrinking it from 0.30/0.40 to 0.15/0.20 um (point 6 to point 0) lifted the worst-corner chain
speedup on the schematic from 0.913 to 0.995 and lowered the Fig. 2c PDP at tt from 2,164 to 1,994 aJ. The earlier
grid of the same day (its table committed with d6f8e29) showed that a carry PMOS of 1.24 um would lift the speedup
to 0.99 at the 0.30/0.40 um sum stage, but the recipe cannot draw it. The A contacts and pin lie above the lower
PMOS, and the well tap has no room for a second A crossing. The extracted figures of both cells are in section 10.

6.5 Confirmation on extracted layout
------------------------------------

The schematic sweep leaves out the wiring, which weighs most on small devices. ``make sweep`` therefore draws
listed points of each sweep with the recipe, extracts each with ``signoff extract`` in a folder of its own, and
runs the same benches again at tt and ss with the kit cells that ``make`` extracts. The same rule picks among them,
and the cell is drawn at that pick. The tables are cells/exs_fa_mirror_1/extracted.rst and
cells/exs_fa_mirror_2/extracted.rst. For exs_fa_mirror_1 the points are the schematic pick (point 0, sum stage
0.15/0.20 um on pads), the next sum stage (point 2) and the drawn widths (point 6). Their figures from the
run of 2026-12-20 are given below, with widths n/p in um. Each ratio is the kit reference's figure over the cell's
at one corner, from the same run. The kit's Fig. 2c delay was 228.53 ps at tt and 365.65 ps at ss, its Fig. 2c PDP
3,249.1 aJ and 4,157.4 aJ, and its 32-bit chain took 3,635.7 ps and 5,811.2 ps (the table of the run prints one
decimal).

===========  =========  ================  ============  ===============  ==============  =============  ============
Point        Sum stage  Fig. 2c, ss (ps)  PDP, tt (aJ)  Fig. 2c ratio,   Chain, ss (ps)  Chain ratio,   PDP gain,
                                                        tt and ss                        tt and ss      tt and ss
===========  =========  ================  ============  ===============  ==============  =============  ============
0            0.15/0.20  580.8             2,845         0.689, 0.630     5,815           0.992, 0.999   1.142, 1.044
2            0.20/0.26  507.2             2,641         0.758, 0.721     5,934           0.972, 0.979   1.230, 1.171
6 (pick)     0.30/0.40  386.2             2,166         0.966, 0.947     6,141           0.938, 0.946   1.500, 1.472
===========  =========  ================  ============  ===============  ==============  =============  ============

The narrow sum stages confirm their chain gain on layout: point 0 lifts the worst-corner chain ratio from 0.938
to 0.992. Their wiring costs the Fig. 2c arc far more than on the schematic, because a 0.15 um device drives the
long S_N route and its pads, so the Fig. 2c delay at ss grows by half and mirror_1_pdp_gain falls to 1.04 to 1.23,
below its bound of 1.3. Only point 6 meets the binding rows with that goal, so the extracted runs pick it again and
exs_fa_mirror_1 keeps its drawn widths. Its figures equal those of the sign-off run of section 10 to the printed
digit, and the core of exs_fa_mirror_2 is unchanged.

The confirmation of the earlier grid on 2026-12-20, with sum stages from 0.30/0.40 to 0.64/0.74 um (its table
committed with bf04173, before the narrow devices), gave the figures below. There the pick was the same widths
(point 8).

================  =========  ==========  ================  ============  ===============  ==============  =============
Point             Sum stage  S inverter  Fig. 2c, ss (ps)  PDP, tt (aJ)  Fig. 2c ratio,   Chain, ss (ps)  Chain ratio,
                                                                         tt and ss                        tt and ss
================  =========  ==========  ================  ============  ===============  ==============  =============
8 (pick)          0.30/0.40  0.48/0.62   386.2             2,166         0.966, 0.947     6,141           0.938, 0.946
9                 0.30/0.40  0.72/0.92   401.1             2,374         0.924, 0.912     6,143           0.938, 0.946
10                0.40/0.52  0.48/0.62   340.5             2,008         1.089, 1.074     6,338           0.907, 0.917
12                0.50/0.64  0.48/0.62   329.2             2,038         1.120, 1.111     6,546           0.878, 0.888
14                0.64/0.74  0.48/0.62   318.5             2,060         1.161, 1.148     6,789           0.846, 0.856
15 (first drawn)  0.64/0.74  0.72/0.92   319.8             2,160         1.153, 1.143     6,780           0.847, 0.857
================  =========  ==========  ================  ============  ===============  ==============  =============

Every point of both runs is slower against the kit in the chain at tt than at ss, so the chain ratio is worst at
tt, and the Fig. 2c ratio is worst at ss. The sum stage trades the two speed goals against each other, and no
drawable width meets either. The widest sum stage (point 14 of the earlier grid) comes within 0.2% of
mirror_1_speedup at ss and is the slowest in the chain.

For exs_fa_mirror_2 every point of its sweep was confirmed (cells/exs_fa_mirror_2/extracted.rst, run of 2026-12-20,
committed with bf04173). All three hold on extracted layout as on the schematic, and point 0 (0.48/0.62 um S
fingers) has the least Fig. 2c PDP at tt (2,871 aJ), so it is drawn. At ss its FO64 gain is 1.78 and its drive gain
1.58, against 2.01 and 1.78 for the 0.72/0.92 um fingers, which cost 21% more Fig. 2c PDP at tt. The extracted
figures of point 0 equal those of the sign-off run of section 10.

6.6 Alternating pair
--------------------

exs_fa_con_n_1 and exs_fa_cin_n_1 are drawn by the mirror recipe as its variants con_n and cin_n, from three width
groups (carry stage, sum stage, and out, which is the S inverter of exs_fa_con_n_1 and each of the local A and B
inverters of exs_fa_cin_n_1). The carry stage fills the gate bands up to 0.96/1.24 um in one finger, because only
one A, one B, CI and the carry node cross the well tap, and the second A and B join inside the lower row. The carry
node leaves on its crossing as the CO_N or CO pin. exs_fa_cin_n_1 moves the core right by two sites for its A
inverter beside the carry stage and its B inverter beside the sum stage. The recipe draws the widths below, and
its tests draw every bound and refuse one step past it.

====================  ==============  ====================================================
Width                 Range (um)      Bound set by
====================  ==============  ====================================================
Carry stage NMOS      0.64 to 0.96    CARRY_N strap between the VSS and carry contacts
Carry stage PMOS      0.67 to 1.24    CARRY_P contact above the carry pin
Sum stage NMOS        0.15 to 0.64    Act.a on pads
Sum stage PMOS        0.15 to 0.64    Act.a on pads, SUM_P strap
Out NMOS              0.30 to 0.96    one contact
Out PMOS              0.30 to 0.90    input contact of the upper inverter
====================  ==============  ====================================================

With a sum stage below 0.30 um the contacted regions of the sum stage move to the 0.57 um pitch of padded
contacts, and the sum stage fills the upper row. exs_fa_con_n_1 then moves its S inverter to the lower row and
keeps 10 sites, but exs_fa_cin_n_1 needs an eleventh site for its B inverter, which puts it over its area goal.

The circuit and the widths of the pair are chosen by the sizing sweep of ``exsumma.sweep`` (``python -m
exsumma.sweep --cell exs_fa_con_n_1``, part of ``make sweep``), which runs the 32-bit alternating chain of section
8.3 at tt and ss on the schematic netlists of both cells, against the kit reference chain from the kit's schematic
netlists. The four circuits below take load off the carry node step by step, and each has a grid of its own,
21 points in all. The device lists are in ``exsumma.pair``, and a switch-level test holds every circuit of both
cells to the full-adder function.

========  =======  =================================================  ============================================
Circuit   Devices  Carry node drives                                  Grid (n/p in um)
========  =======  =================================================  ============================================
core      26, 28   next carry stage, next sum stage, own sum stage    carry 0.72/0.92, 0.96/1.24, 1.20/1.60; sum
                                                                      0.30/0.40, 0.40/0.52; out 0.48/0.62
narrow    26, 28   as core                                            as core, with sum 0.15/0.20, 0.20/0.26
copy      30, 32   next carry stage, next CI copy, own sum stage      carry 0.72/0.92, 0.96/1.24, 1.60/2.08; sum
                                                                      0.15/0.20, 0.30/0.40; out 0.48/0.62; copy
                                                                      0.15/0.20
split     36, 36   next carry stage and one inverter                  carry as copy; XOR gates 0.30/0.40; inverters
                                                                      0.30/0.40; copy 0.15/0.20
========  =======  =================================================  ============================================

The pick is the point of greatest worst-corner chain32_alt_speedup among the points that meet the alive row and
chain32_alt_pdp_gain at both corners, or where none does, the point of greatest worst-corner PDP gain. A point that
the recipe cannot draw within the area goals of both cells (36.3 and 38.1 um2, 10 sites each) is judged but never
picked. The sweep of 2026-12-20 (cells/exs_fa_con_n_1/sweep.rst, 44 runs on 6 workers, about 80 minutes beside the
mirror sweep) gave the kit chain 3,995.8 ps at tt and 6,310.2 ps at ss, and the figures below (worst corner).

=====================================  =====================  ===========  ===========  =================
Point                                  Widths (n/p in um)     Speedup      PDP gain     Drawn
=====================================  =====================  ===========  ===========  =================
2, core (pick)                         carry 0.96/1.24,       1.283        1.863        yes, 10 sites each
                                       sum 0.30/0.40
8, narrow                              carry 0.96/1.24,       1.419        2.329        no, cin_n 11 sites
                                       sum 0.15/0.20
16, copy                               carry 1.60/2.08,       1.567        1.776        no
                                       sum 0.15/0.20
20, split                              carry 1.60/2.08        1.625        1.698        no
=====================================  =====================  ===========  ===========  =================

Every point met chain32_alt_pdp_gain, and none reached chain32_alt_speedup on the schematic. The fastest drawable
point is the core circuit at the widest carry stage that the bands hold. The narrow sum stage would add a tenth to
the speed but does not fit exs_fa_cin_n_1 into 10 sites, and the copy and split circuits are not drawn by the
recipe (design review findings R26 to R28). Because the pick keeps S on the carry node, the S tables of the pair's
Liberty will need the single related-output point of section 7.1.

The two drawable points of greatest worst-corner speed were drawn by the recipe, extracted and run again against
the kit cells that ``make`` extracts (cells/exs_fa_con_n_1/extracted.rst, run of 2026-12-20). The kit chain took
3,635.7 ps at tt and 5,811.2 ps at ss there, at a PDP of 169.7 and 217.1 fJ. The figures are given below.

=========  ========================  ===============  ===============  ===============  ===============
Point      Widths (n/p in um)        Chain, tt (ps)   Chain, ss (ps)   Speedup,         PDP gain,
                                                                       tt and ss        tt and ss
=========  ========================  ===============  ===============  ===============  ===============
2 (pick)   carry 0.96/1.24,          2,844.3          4,501.0          1.278, 1.291     1.789, 1.813
           sum 0.30/0.40
3          carry 0.96/1.24,          2,977.9          4,705.7          1.221, 1.235     1.621, 1.646
           sum 0.40/0.52
=========  ========================  ===============  ===============  ===============  ===============

The extracted runs keep the schematic order and pick point 2 again, so both cells are drawn there, each in 10 sites
(36.29 um2). Against its schematic figures the pick loses 0.4% of speedup at tt and less at ss, because the pair
and the kit chain both run 8 to 9% faster extracted than with the model's pre-layout estimate. It meets chain32_alt_pdp_gain (1.5) at both
corners and reaches 0.71 of chain32_alt_speedup (1.8), which stays on the pending list.

7 Liberty and Verilog
=====================

Each cell is characterised at both corners from the netlist that ``signoff extract`` writes, with the kit's
ngspice models of the corner. The Liberty files are lib/exsumma_tt_1p20V_25C.lib and
lib/exsumma_ss_1p08V_125C.lib, and the Verilog model of each cell carries a specify block taken from the tt
Liberty.

7.1 Liberty
-----------

Liberty follows the kit's conventions: units of 1 ns and 1 pF, 50% delay thresholds, 20% to 80% slews and the
kit's 7 by 7 index grid, with points added where a table bends sharply. Both edges of an arc come from one run, and
the arcs of S are non-unate. Each point of a timing group's tables is the slowest side state that its ``when``
allows at that point. The further rules are listed below.

===================  ==========================================================================================
Case                 Rule
===================  ==========================================================================================
Hold paths           At the typical corner every arc has one more timing group for each side state in which the
                     input switches the output, with that state as its ``when`` and the state's own sense. Each
                     group is run with the other output unloaded and at its max_capacitance, and is tabulated at
                     the end whose edges come earlier. A group tabulated at the loaded end names the other
                     output as ``related_output_pin``, with its load as the single point of
                     ``related_out_total_output_net_capacitance``. At every point of these tables and for each
                     pair of input and output edges, the least delay over an arc's groups is then that of the
                     fastest side state at the earlier end, so that hold analysis is not optimistic at any load
                     of the other output. They use a coarser load axis, and they are not built at the slow
                     corner.
Loaded carry         The carry output of exs_fa_con_n_1 (CO_N) and of exs_fa_cin_n_1 (CO) also gates the sum
                     stage, so each S table carries ``related_output_pin`` and a single point on the index
                     ``related_out_total_output_net_capacitance``: the carry at its max_capacitance in the slow
                     tables and at its lightest load in the fast ones. OpenSTA reads such a table at that point
                     whatever the carry load, which is pessimistic at light carry loads, and the datasheet states
                     this. The split circuit takes S off the carry node and needs no such index.
Pass-through load    Pin capacitance is published as signoff measures it, with every output at the lightest
                     load. exs_fa_tg_1 passes its output load back to its inputs, so a small max_capacitance on
                     its outputs bounds that load, and the flow buffers every hop that exceeds it.
===================  ==========================================================================================

In exs_fa_mirror_1 and exs_fa_mirror_2 a loaded CO makes the S edge earlier in the six side states where the input
switches CO as well. The S groups of these states take CO at 0.3 pF, and the other S groups and every CO group take
the other output unloaded. OpenSTA reads a related-output table at its single point whatever the load on CO, so a
hold check through S is pessimistic when CO is lightly loaded, by up to 9.7% in the runs below.

OpenSTA also takes a ``when`` group in place of the default group for max delay where case analysis or constant
inputs make its ``when`` true. The hold groups hold the fastest edges, so a setup check of such a path is
optimistic.

``exsumma.holds`` compares the hold rule with ngspice. It reads the tt Liberty in OpenSTA with one instance of a
cell, the input transition of a table point on every input and a load on each output, and takes the arrival of
``report_checks -path_delay min -unconstrained`` for each pair of input and output edges, with no case analysis.
Each point is run with both outputs at its load, and with each output in turn at its load and the other output at
0.0648 pF and at 0.3 pF. The least delay over the side states in ngspice on the extracted netlist is found at each
of these loads, and the earliest of them is the earliest edge of the pair at that point. A pair passes when
OpenSTA's least delay lies no more than 5% or 2 ps past the fastest side state at the same loads, and no more than
that before the earliest edge. A test runs it on every characterised cell at 0.0186 ns and at 2.5074 ns, at 0.001 pF.
All 216 pairs of exs_fa_mirror_1 and exs_fa_mirror_2 pass, and OpenSTA's least delay lies within 0.1 ps of the
earliest edge for every pair. With both outputs at 0.001 pF, 14 pairs into S lie more than the tolerance below the
fastest side state, by at most 66.3 ps (9.7%), CI fall to S rise of exs_fa_mirror_2 at 2.5074 ns. These are runs of
``python -m exsumma.holds`` on the project machine on 2026-12-21, with the tt Liberty of commit f022cb2.

The loaded-carry rule applies to exs_fa_con_n_1 and exs_fa_cin_n_1, which are drawn but not characterised yet, and
the pass-through rule to exs_fa_tg_1, which is not drawn yet. exs_fa_mirror_1 and exs_fa_mirror_2 buffer both of
their outputs, so their S tables are two-dimensional.

7.2 Characterisation runs
-------------------------

``exsumma.characterise`` writes one deck for each run. The input under test is a straight ramp from 0 V to VDD and
back, whose 20% to 80% part takes the table's input transition, so the ramp itself lasts the transition divided
by 0.6. Both outputs carry the load of the table point, which is the load at which signoff simulates again,
except in the hold runs, where the other output is unloaded or at 0.3 pF (section 7.1).
Every run ends with each output within 2% of its rail, and a run whose outputs disagree with the cell's function
stops the characterisation. The run parameters are given below.

=========================  ===========================================================================
Parameter                  Value
=========================  ===========================================================================
Input transition (ns)      0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
Load (pF)                  0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3
Hold table load (pF)       0.001, 0.0648, 0.3
Ranking points             0.0186 ns and 2.5074 ns at 0.001 pF and 0.3 pF, and 0.3294 ns at 0.0648 pF
Ranking margin             5% of the slowest delay at the point, or 1 ps where that is more
Pin capacitance point      0.0966 ns, every output at 0.001 pF
Maximum time step          2.5 ps, or 150 ps/pF times the lightest output load where that is longer
Settling time              (0.5 ns + 40 ns/pF times the load) after each ramp, 1.8 times that at ss
Added points               at most two per axis, where the quadratic through three neighbours leaves the
                           straight line by more than 2.5% and 1 ps at an interval's midpoint
=========================  ===========================================================================

Every side state in which the input switches an output is first run at the five ranking points. A state is then
tabulated over the whole grid if, at some ranking point, its delay on some edge of some arc lies within the ranking
margin of the slowest state there, and each table point takes the tabulated state whose output edge is slowest
there, with its delay, transition and energy. The rise and fall tables of a non-unate arc, and different points of
one table, may therefore come from different states. A state chosen at one ranking point was tried first, and
signoff's arcs check found the ss table of the S rise of exs_fa_mirror_1 at 1.263 ns and 0.0234 pF 6.2% faster than
the slowest state there, once the sum stage was sized down (a run of 2026-12-20 on the cell as redrawn in commit
d6f8e29, with the characteriser as it was before that commit). In every full adder characterised so far each of the
12 pairs of input and state is the slowest somewhere on the ranking points, so the ranking keeps all of them (the
runs are in section 10.1). A state that is slowest only between ranking points and more than the margin faster at
every one of them is not tabulated, and a test holds this case as a known miss. Added points are shared by every
tabulated state of an input, so that its tables keep one pair of axes. At tt every side state that switches an
output is tabulated twice more for that output's hold group, on the hold table loads with the other output unloaded
and at 0.3 pF. The group takes the end whose delays lie least above those of the other end, as a share of the
tolerance of 5% or 2 ps at any point, and the unloaded end where the two are equal. The characteriser prints the
largest such excess of a cell, which was 0.002 of the tolerance for both mirror cells (runs of ``make`` on the
project machine on 2026-12-21, characteriser of commit be73515). A tie between side states is settled by their
order, with the lowest binary value first.

The pin capacitance and ranking runs are table points as well, and are not run again. The output edges last
about 20 ps at the lightest load and nanoseconds at 0.3 pF, so the time step starts at 2.5 ps and grows with the
lightest output load. An unloaded output is left out of that rule, because no table takes its edge. The rule is
that halving every step moves no delay or transition entry by more than a tenth of the tolerance of 5% or 2 ps.
``make liberty-convergence`` tries it by characterising both corners again at half the step and setting every
such entry against the library's. In its runs on exs_fa_mirror_1 and exs_fa_mirror_2 the largest change of a
delay was 0.063 of the tolerance at tt (0.87 ps, 0.32%, A to CO fall of exs_fa_mirror_2 at 0.0186 ns and 0.108 pF)
and 0.035 at ss, and that of a transition 0.052 at tt (0.10 ps at 0.001 pF) and 0.033 at ss. These are runs of
``python -m exsumma.characterise --step-scale 0.5`` and ``python -m exsumma.convergence --liberty``, as the target
runs them, on the project machine on 2026-12-21, with the characteriser of commit be73515 at tt and of commit
83781cb at ss, whose Liberty is unchanged since. A test holds one light-load entry, the CO rise transition of exs_fa_mirror_2 from
CI at 0.0186 ns and 0.001 pF, within the tolerance of a run at a quarter of the step and within a tenth of it of a
run at half the step. The entry is 19.81 ps, against 19.78 ps at half the step and 19.75 ps at a quarter. Each run
keeps only the probed vectors, which shortens it.

The runs that share an input, a side state and loads go into one ngspice process, in order of slew. The ramp times
are parameters of the deck, and each later run sets them with ``alterparam`` and starts again from ``reset``, so
that every run begins at its own operating point while the models are loaded once. The tables of exs_fa_mirror_1
came out identical to the printed digit with one process a run, at both corners (the runs recorded with commit
b568365). Runs that followed each other in one transient were tried first and dropped, because their later edges
started from internal nodes that had not settled back, which moved the delays by up to 7 ps (the trial recorded with
commit 2c98f5d).

Internal energy is the energy drawn from VDD in the half of the run that holds the edge, less the leakage of the
two states over that time and less the load's CV\ :sup:`2` where the output rises. Where both outputs switch on
one input edge, each output's group holds half of that energy. Pin capacitance is the charge that the ramp source
delivers over a whole half of the run divided by VDD, in every side state, and the published figure is the mean,
with the range of the states. Leakage is the VDD current of an operating point in each of the eight input states.

One ngspice process with one thread runs each deck in its own folder, and a pool of workers as large as the core
count runs the decks, the longest first. A run with a missing netlist, an ngspice error, an incomplete or unreadable waveform, or an
output that does not switch or settle fails the characterisation with the run's folder named, and no Liberty is
written.

7.3 Verilog
-----------

``exsumma.verilog`` writes one unconditional path delay per arc into the specify block of the cell's model, as
(rise, fall) in ns. The delays are the default timing group of the tt Liberty at the index values nearest
0.0966 ns and 0.0234 pF. Every timing group with a ``when`` (the hold groups) adds a state-dependent path beside the
default one, for example ``if (B == 1'b1 && CI == 1'b0) (A => CO) = (0.185, 0.180);``, so that an SDF that OpenSTA
writes with COND entries has a path for every entry. The condition is the group's ``sdf_cond`` without brackets,
which Yosys needs, and its delays are read from the group's own tables, linear between points, at the index values
of the default path. Icarus Verilog 13 drops every COND entry of an SDF, so in an Icarus run with an SDF each path
of an arc carries the unconditional IOPATH delay, and a test holds this as a known miss.

8 Benches
=========

The benches rebuild the review's comparison on extracted layout. Each is a plain ngspice deck, written by
``exsumma.benches`` from one template (benches/bench.sp.in) and committed in benches/. ``signoff run`` runs every
deck at tt and ss, on the extracted netlist of each cell, and a post script reads the waveform that the deck writes
and prints the figures. A bench is written and run for every cell of the registry whose record lists its kind,
and the chain benches for each chain tag whose cells all list the chain kind. These are the Fig. 2c, fan-out and
chain benches of exs_fa_mirror_1 and exs_fa_mirror_2 (tags mirror_1 and mirror_2) and the chain benches of the
alternating pair (chain tag alt) today. Every bench is also run for the kit reference (tag kit). The generator
refuses a Fig. 2c or fan-out bench of a cell with an inverted carry pin (CI_N or CO_N), because those decks are not
written yet.

8.1 Drives, loads and supplies
------------------------------

Each input of a cell under test is driven from an ideal source with 20 ps edges through two sg13g2_inv_1, which
shape the edge. The second inverter of every drive and the cell under test share the supply vdut, on which power
is measured, because a pass-transistor output draws its load charge through its inputs. Every other kit cell runs
from its own supply. Delays are taken from the 50% point of the cell's input pin to the 50% point of its output.

Under ``signoff run`` every cell of a deck, the kit's included, is simulated from the netlist that ``signoff
extract`` writes. ``signoff sim --schematic`` takes the kit's SPICE netlists instead, which are pre-layout, so
figures of that mode are not compared with the limits. The project's own runs outside signoff (the convergence runs
and the tests) include the extracted netlists from build/extracted, kit cells included.

8.2 Kit reference
-----------------

The kit reference adder (exs_ref_fa) is the netlist that Yosys maps a one-bit full adder to with the kit's typical
Liberty (``synth``, then ``abc``): two sg13g2_xor2_1, one sg13g2_and2_1 and one sg13g2_a21o_1. Yosys joins A and CI
in the first stage, so its CI reaches CO through two cells. The reference exchanges B and CI, which the symmetric
function allows, so that the carry takes the one-cell path through the a21o, as a mapped ripple chain would. A test
runs Yosys and holds the reference equal to its netlist with that exchange.

8.3 Benches
-----------

The benches are listed below. The code sequence of the Fig. 2c and fan-out benches counts up from 000 to 111 (A
is the most significant input) and then takes every one-input step between codes once, ending at 111, which is 32
codes in all. Only the one-input steps count for delay.

==============  =====================================================  ==========  =========================
Bench           Cells and loads                                        Hold        Figures
==============  =====================================================  ==========  =========================
fig2c_TAG       one cell, each output driving one sg13g2_buf_1         2 ns        delay_ps, power_uw,
                                                                                   pdp_aj, swing_pct, errors
fanout_TAG      five cells, each with its own drives, whose outputs    10 ns       delay_fo4_ps to
                each drive N sg13g2_inv_1 (N = 4, 8, 16, 32, 64)                   delay_fo64_ps,
                                                                                   swing_pct, errors
chainN_TAG      N cells as a ripple chain (N = 4, 8, 16, 32), each S   20 ns       delay_ps, power_uw,
                and the last carry driving one sg13g2_inv_1, every A,              pdp_fj, swing_pct, alive
                B and the first carry with its own drive
==============  =====================================================  ==========  =========================

The chain vectors are the propagate pattern (A all ones, B all zeros) with the carry-in low, high and low again,
the same with A and B exchanged and the carry-in high and then low, a generate and a kill pattern, and four random
vectors from the fixed seed 2021, which is 11 vectors of 20 ns. The chain delay is the worst time from a carry-in
edge to the last 50% crossing of any carry or sum node in that step. Chain decks save only the carry and sum nodes
and the vdut current.

Each bit of a chain connects its carry pins, whatever their polarity, to the carry nodes below and above it, so
in the alternating chain the odd carry nodes (c1, c3 and on) carry the inverted carry. The chain vectors, the
loads and the delay are the same as in the other chains.

Power is the mean power on vdut over the whole run. An error is a step at whose end an output is on the wrong side
of VDD/2. swing_pct is the least of (lowest high level less highest low level) / VDD over the outputs at the ends
of the steps, and for a chain over the carries.

8.4 Swing criterion
-------------------

``exsumma.chain`` gives the verdict of a chain. The chain is alive (alive = 1) when every carry and sum node lies
within 10% of VDD of its correct rail at the end of every step, and the last carry crosses VDD/2 before the end of
every step in which it switches. In the alternating chain the correct rail of each odd carry is the inverse of the
carry's value, and the last carry is true. It also prints the swing of each carry (swing_cK_pct), the number of dead nodes
and the number of late carries. Its tests hold nodes 1 mV either side of both margins and a last carry crossing
just before and just after the end of its step.

8.5 Time step
-------------

Each kind of bench has one maximum time step. It is the coarsest step whose delays lie within 1% of a run at half
the step, found with ``make convergence`` (``python -m exsumma.convergence``) on the extracted netlists, which runs
every Fig. 2c, fan-out and 32-bit chain bench of the registry. The runs below are those of 2026-12-20 with the
cells of commit 2d3d607, at tt and at ss, each corner in a process of its own with eight ngspice runs at a time and
both corners side by side. Each row gives the delay that changed most in its bench (of the five loads of a fan-out
bench), at the step and at half of it.

======  =========  ================  ============  ======  ===========  ================  ======
Bench   Step (ps)  Cell              Figure        Corner  At the step  At half the step  Change
======  =========  ================  ============  ======  ===========  ================  ======
fig2c   10         exs_fa_mirror_1   delay_ps      tt      236.6 ps     236.5 ps          0.03%
fig2c   10         exs_fa_mirror_1   delay_ps      ss      386.2 ps     386.1 ps          0.01%
fig2c   10         exs_fa_mirror_2   delay_ps      tt      269.5 ps     269.4 ps          0.03%
fig2c   10         exs_fa_mirror_2   delay_ps      ss      436.6 ps     436.6 ps          0.01%
fig2c   10         kit               delay_ps      tt      228.5 ps     228.3 ps          0.09%
fig2c   10         kit               delay_ps      ss      365.6 ps     365.6 ps          0.02%
fanout  20         exs_fa_mirror_1   delay_fo4_ps  tt      290.0 ps     288.6 ps          0.47%
fanout  20         exs_fa_mirror_1   delay_fo8_ps  ss      539.9 ps     539.2 ps          0.14%
fanout  20         exs_fa_mirror_2   delay_fo4_ps  tt      310.7 ps     309.6 ps          0.38%
fanout  20         exs_fa_mirror_2   delay_fo4_ps  ss      500.8 ps     500.3 ps          0.10%
fanout  20         kit               delay_fo4_ps  tt      274.2 ps     271.9 ps          0.84%
fanout  20         kit               delay_fo4_ps  ss      430.6 ps     430.0 ps          0.14%
chain   20         exs_fa_mirror_1   delay_ps      tt      3,877.4 ps   3,855.7 ps        0.56%
chain   20         exs_fa_mirror_1   delay_ps      ss      6,141.1 ps   6,128.1 ps        0.21%
chain   20         exs_fa_mirror_2   delay_ps      tt      4,142.2 ps   4,123.9 ps        0.44%
chain   20         exs_fa_mirror_2   delay_ps      ss      6,528.9 ps   6,517.2 ps        0.18%
chain   20         kit               delay_ps      tt      3,635.7 ps   3,608.0 ps        0.77%
chain   20         kit               delay_ps      ss      5,811.2 ps   5,793.7 ps        0.30%
======  =========  ================  ============  ======  ===========  ================  ======

Every delay moved by less than 1% at half the step, and the largest change is 0.84% (kit, FO4 at tt). The change is
smaller at ss than at tt in every bench. In these runs a 32-bit chain took 885 to 1,020 s at 20 ps and 1,334 to
1,769 s at 10 ps, with sixteen runs sharing the 8 cores. An earlier run with the first drawn cells (commit 4d9177a,
tt) also gave the 32-bit chain of exs_fa_mirror_1 4,268.4 ps at a 5 ps step, in a ``signoff sim`` run, against
4,273.1 ps at 10 ps and 4,292.9 ps at 20 ps.

8.6 Fan-out drives
------------------

The five copies of the cell in the fan-out deck (FO4 to FO64) each have their own two-inverter drive on A, B and
CI. A shared drive would load the FO4 copy of a transmission-gate cell with all 124 inverters that the five
copies pass back to their inputs.

9 Routed block
==============

The block exs_demo shows that the cells place and route beside kit cells. ``exsumma.block`` writes its RTL from the
cell registry (section 4.1). The block holds registered inputs A, B and CI, one 8-bit ripple adder for each chain
tag of the registry's full adders, and registered outputs, whose flip-flops synthesis maps to kit cells. The carry
into bit 0 is true, and each bit takes the cell of its chain whose carry input has the polarity of the arriving
carry. Where a chain has no such cell, the carry is inverted into its one cell, and synthesis maps the inversion to
a kit inverter. exs_demo places only full adders, so a registry that holds a cell of another function class (a half
adder, for example) is refused. A cell without Liberty (liberty = false in its record) is left out with its chain,
so exs_demo holds the adders of exs_fa_mirror_1 and exs_fa_mirror_2 until the alternating pair is characterised.
OpenROAD-flow-scripts places and routes the block on the ihp-sg13g2 platform with
the set-up below, and signoff judges it under [routed].

=========================  ==========================================================================
Setting                    Value
=========================  ==========================================================================
Library views              the committed LEF (the site LEF first) and Liberty, the GDS of build/gds
Liberty per corner         ADDITIONAL_TYP_LIBS (tt) and ADDITIONAL_SLOW_LIBS (ss), because the platform
                           does not read ADDITIONAL_LIBS
Sites                      ADDITIONAL_SITES = ExsDoubleSite
Die and core               158.76 um square die, core from (22.68, 22.68) um over 30 single rows
Clock                      5 ns, with 1 ns input and output delays
=========================  ==========================================================================

The core starts on the 7.56 um grid and spans an even number of single rows, because the floorplan snaps a
double-height core to that grid and an odd row count leaves half a double row. The area, utilisation, router
violations and wall time of the flow are in the exs_demo Place and Route Report, with the run that made them.

10 Results
==========

The figures below come from one run of ``bash .ci/run`` with an empty HOME on a fresh clone of commit d7d03e4,
beside the locked copy, on the 8-core project machine (2026-12-20), which ended with exit status 0. The areas and
the wiring capacitance are signoff's figures of that run, quoted from its report.

=====================================  ==========  =============================================
Figure                                 Value       Source
=====================================  ==========  =============================================
exs_fa_mirror_1 area                   36.288 um2  signoff lvs (goal at most 38.1 um2, met)
exs_fa_mirror_2 area                   43.546 um2  signoff lvs (goal at most 45.4 um2, met)
exs_fa_con_n_1 area                    36.288 um2  signoff lvs (goal at most 36.3 um2, met)
exs_fa_cin_n_1 area                    36.288 um2  signoff lvs (goal at most 38.1 um2, met)
exs_fa_mirror_1 wiring capacitance     7.60 fF     signoff pex
exs_fa_mirror_2 wiring capacitance     8.08 fF     signoff pex
exs_fa_con_n_1 wiring capacitance      8.17 fF     signoff pex
exs_fa_cin_n_1 wiring capacitance      8.82 fF     signoff pex
=====================================  ==========  =============================================

In the same run the drc, abutment, lvs, pex, lef and original items of all four drawn cells passed, the logic,
liberty and arcs items of both mirror cells passed at tt and ss, and the rebuilt check passed all 33 of its items
(LEF, Liberty, Verilog, bench decks and the sign-off entries of the registry). The abutment check found no violation
on 84 side-by-side junctions in 13 rows. The binding bench rows of the mirror cells and the alive rows of the
alternating chains (4 to 32 bits) held at both corners, and exsumma.reference found the 8 kit reference rows held at
both corners (16 of 16). All three faults failed the check that they name, cin_n_swap_lvs among them. The items of
exs_fa_tg_1, which is not drawn, and the liberty, logic and arcs items of the pair, which has no Liberty yet, failed
and are on the pending list. The routed check found every instance of the mirror cells in exs_demo and no instance
of exs_fa_con_n_1 or exs_fa_cin_n_1, because the pair has no Liberty yet and exs_demo places only characterised
cells (section 9). The two uses items of the pair stand on the pending list for that reason. The verdict was SIGNOFF
OPEN, and signoff's lock check passed. Every bench figure of the run and the carry swing plots are in the Exsumma
Bench Results.

The goals of the cells are given below. Each value and verdict is quoted from signoff's goals check in the report
of the run, which takes a ratio goal from the worst figure of each side over both corners. The ratio of the same
two figures at each corner is given beside it, from the bench figures of the run.

========================  =============  =======  =======  ===========  ===========
Goal                      Bound          Value    Verdict  Ratio at tt  Ratio at ss
========================  =============  =======  =======  ===========  ===========
mirror_1_speedup          at least 1.15  0.94689  pending  0.966        0.947
mirror_1_pdp_gain         at least 1.3   1.4716   met      1.500        1.472
mirror_2_fo64_gain        at least 1.5   1.7822   met      1.821        1.782
mirror_2_drive_gain       at least 1.4   1.575    met      1.604        1.575
chain32_mirror_1_speedup  at least 1.1   0.94628  pending  0.938        0.946
chain32_alt_speedup       at least 1.8   1.2911   pending  1.278        1.291
chain32_alt_pdp_gain      at least 1.5   1.8127   met      1.789        1.813
========================  =============  =======  =======  ===========  ===========

The figures behind the missed mirror goals are the Fig. 2c delays of 228.53 ps (kit) and 236.61 ps
(exs_fa_mirror_1) at tt and 365.65 ps and 386.16 ps at ss, and the 32-bit chain delays of 3,635.7 ps and 3,877.4
ps at tt and 5,811.2 ps and 6,141.1 ps at ss. The alternating chain took 2,844.3 ps at tt and 4,501.0 ps at ss,
at a PDP of 94.9 and 119.8 fJ against the kit chain's 169.7 and 217.1 fJ. Every cell is slowest at ss, so
signoff's goal equals the ratio at ss, while the chain ratios are lower at tt. The three missed goals stay on the
pending list with these figures. The mirror goals are traded against each other by the sum stage (section 6.5),
and no pair circuit that fits the area goals reaches the chain goal of the pair (section 6.6). The extracted
figures of the pair equal those of its sweep's confirmation to the printed digit.

The routed block exs_demo of the same run holds 8 instances of each mirror cell. signoff's routed check passed LVS
(3,482 devices match) and KLayout DRC with no violation. The flow figures in the exs_demo Place and Route Report
come from the CI run on commit f9bfaee (2026-12-21), whose block has the same cells and whose routed check passed
its lvs and KLayout DRC items as well.

The CI run on f9bfaee, on a fresh clone with an empty HOME on the 8-core project machine, ended with exit status 0
and SIGNOFF OPEN in 1,332 s (make 286 s, make check 1,046 s). Its goal figures equal those above, its lock,
rebuilt (33 of 33) and faults (3 of 3) checks passed, and signoff reported 879 s for spec and 314 s for arcs. The
kit reference rows held (8 of 8, each judged once on the worst of tt and ss in the report).

10.1 Characterisation and CI time
----------------------------------

The figures below come from a second run of ``bash .ci/run`` with an empty HOME on a fresh clone of commit b568365,
beside the locked copy, on the 8-core project machine (2026-12-21), which ended with exit status 0 and SIGNOFF OPEN.
Its lock, rebuilt (33 of 33) and faults (3 of 3) checks passed, the kit reference rows held (16 of 16), and the
goal figures in its report equal those above. The characterisation runs of each cell and corner are given below,
from the reports that ``make`` writes next to each Liberty (build/lib/tt.runs and build/lib/ss.runs). In that
commit the report's runs column counts ngspice processes and its points column counts transients, to which the 8
leakage runs are added below. A run is one transient or operating point, and the cost of a run is the wall time
times the 8 workers over the number of runs. The figures before the change come from the characteriser of commit 6344692, run on exs_fa_mirror_1 alone
on the same machine on the same day, with one ngspice process a run.

===============  ======  ===========  ====  =========  ===============  ============  ===========  =========
Cell             Corner  Runs before  Runs  Processes  Run cost before  Run cost (s)  Wall time    Wall time
                                                       (s)                            before (s)   (s)
===============  ======  ===========  ====  =========  ===============  ============  ===========  =========
exs_fa_mirror_1  tt      894          870   234        1.42             0.75          158.6        81.7
exs_fa_mirror_1  ss      768          744   216        2.22             0.89          213.2        83.1
exs_fa_mirror_2  tt                   862   230                         0.77                       83.0
exs_fa_mirror_2  ss                   764   212                         0.99                       95.0
===============  ======  ===========  ====  =========  ===============  ============  ===========  =========

A full adder took 164.8 s (exs_fa_mirror_1) and 178.0 s (exs_fa_mirror_2) over both corners, against 371.8 s
before and the 100 s that the plan holds, so the limit of the plan is missed by a factor of about 1.7. The ranking
kept all 12 side states of both cells at both corners, so it saved no run, and the 24 runs fewer per cell are the
probe and capacitance runs, which are now table points. The saving came from the cost of a run, which fell by
47% at tt and 60% at ss with the longer time step at heavy loads, the saved probes and the shared processes. In
the run on 2c98f5d, before the processes were shared, characterisation took 472 s for the two cells and the whole
CI run 2,582 s. Since commit 9ac9ee6 the hold groups take every side state (section 7.1), which adds 252 runs to a
full adder at tt: in runs of ``make`` on the project machine on 2026-12-21, tt took 1,122 and 1,114 runs in 39.1 s
and 46.4 s for exs_fa_mirror_1 and exs_fa_mirror_2, against 870 and 862 runs in 38.0 s and 40.3 s before. The
time step of section 7.2, since commit 83781cb, about doubles the wall time: in runs of ``make`` on the same day,
tt took 74.8 s and 72.4 s and ss 64.5 s and 80.0 s for the two cells, against 39.1 s, 46.4 s, 35.4 s and 40.2 s
with the step before.

Since commit f022cb2 every hold group is run at both ends of the other output's load (section 7.1), which adds 378
runs to a full adder at tt. The runs with the other output at 0.3 pF take the step of the lighter output over the
settling time of the heavier one, so they cost several times an ordinary run. In runs of ``make`` on the project
machine on 2026-12-21, tt took 1,528 and 1,464 runs in 233.3 s and 242.6 s for exs_fa_mirror_1 and
exs_fa_mirror_2, against 1,150 and 1,086 runs in 112.4 s and 104.6 s on the same machine before, and ss took
93.0 s and 96.6 s. A full adder now takes about 330 s over both corners, twice the 171 s of the projection below,
so the projection of Release 1 would pass the 60 minutes by about 10 minutes.

The wall time of each CI step of the run is given below, with the projection for the five cells of Release 1
and the eleven of Release 2. The tests and the sign-off run are inside ``make check``. Characterisation is
projected at the mean of the two cells measured, 171 s a full adder, which is 14.3 s for each of its 12 pairs of
input and side state, because the pairs set the number of runs. The other cells of Release 2 have 106 such pairs,
80 of them in exs_cmp42_1, whose five inputs each have 16 side states. The benches are projected at the pace of
this run, 1,307 s for 44 bench runs, for the 64 and 96 bench runs of the two releases, with the other checks of
signoff (66 s beyond the benches) as they are. The set-up, the block and the tests are estimates that grow with the
number of cells.

=============================================  ==========  =========  =========  ==============================
Step                                           Measured    Release 1  Release 2  Basis of the projection
                                               (s)         (s)        (s)
=============================================  ==========  =========  =========  ==============================
Tools (make, git and uv found)                 0           0          0          measured
venv, GDS, LEF, extraction, Verilog and decks  74          85         140        estimate
Characterisation at tt and ss                  343         857        2,542      14.3 s a pair of input and state
Place and route of exs_demo                    152         230        300        estimate
pytest (1,131 tests)                           225         250        300        estimate
signoff and the kit reference rows             1,373       1,967      2,918      bench runs at the measured pace
Total                                          2,167       3,389      6,200
=============================================  ==========  =========  =========  ==============================

The run took 2,167 s (36.1 minutes), against 3,346 s for the run on d7d03e4 above, whose characterisation took
804 s and whose bench runs took 1,826 s, so part of the difference is the pace of the machine. The signoff
checks overlap in time, and in this run signoff reported 1,307 s for spec, 485 s each for arcs and logic, 61 s
for abutment, 60 s for faults and 43 s for routed. The projection of Release 1 comes to 56.5 minutes, 3.5 minutes
within the 60 allowed, and that of Release 2 to 103 minutes, past them. The benches are the larger part
of both, and exs_cmp42_1 alone would take about 19 minutes of characterisation at this pace. The ripple study is
not built yet, and its step is not timed.

The venv is installed with compiled bytecode because the project machines set PYTHONDONTWRITEBYTECODE. On the
project machine on 2026-12-19, ``python -c "import ihp"`` took 6.7 to 7.1 s in three runs with the venv of the CI
run on commit e31fac2, and 23.6 to 29.4 s in three runs with a venv of the same packages installed without bytecode.
