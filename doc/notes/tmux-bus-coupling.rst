Couplings of the mux onto ICAL and the buses
============================================

With the extracted bls_tmux in the whole circuit, the array bench at typical
gave a served-column excursion (settle_excursion_pct, the refresh_kick row) of
1.87%, against 1.11% with the mux from its schematic. The bench judges each bus
current in 100 ns averages, so 0.1 fC on a bus reads as 1% of 100 nA.

Cause
-----

The PRE and ICAL port lines ran side by side on Metal3 from the bottom edge up
to the third band, 2.5 fF apart. PRE falls at cycle 1 of every slot, so about
3 fC landed on ICAL, which feeds LINE. The calenb jog ran over the ICAL pad
(1.2 fF). The OUTS strap crossed every OUT and BUS line on Metal2 in the
second band, and at each spare handover OUTS swings by about 0.3 V. Each
slice's lselb ran in the open beside the next slice's OUT, and OUT_k, BUS_k
and LSEL_k ran on Metal3 at a pitch of 0.5 um.

Changes
-------

The pre and parked inverters moved left of ICAL, and the calen and paden
inverters and the ICAL and PAD gates one strip to the right, so that no
control line crosses ICAL. ICAL runs between two VSS lines from the port up
past its gate. The ICAL and preset gates join their ICAL and PARK contacts on
Metal2, with their PMOS contacts 1.5 and 1 um off. A VSS bar on Metal1 sits
between calenb's contact and LINE.

Each spare gate joins its BUS contacts round the left on Metal1. Its OUTS
contacts climb on their own Metal3 line to an OUTS strap on Metal4 over the
third band's VDD rail, above the tops of the OUT lines, so OUTS crosses none
of them. VSS lines 0.9 um from OUTS keep the next slice's OUT off it.

BUS_k climbs on Metal4 over a VSS line in its old Metal3 track, so OUT_k and
LSEL_k now face VSS. A VSS line on Metal4 runs between each two buses, and a
VSS line on Metal3 keeps each slice's selects off the next OUT.

The cell grew from 52.3 to 58.3 um wide, and from 3,284 to 3,661 um2.

Results
-------

Couplings from the extracted mux (Magic, capacitance only), before from the
sign-off run of bls_tmux on the previous drawing and after from the sign-off
run on this one, in fF. "None" means that extraction found no coupling.

.. list-table::
   :header-rows: 1

   * - coupling
     - before
     - after
     - target
   * - ICAL to PRE
     - 2.53
     - none
     - 0.05
   * - largest switching net onto ICAL
     - 2.53 (PRE)
     - 0.045 (calenb)
     - 0.05
   * - largest switching net onto LINE
     - 0.044 (calenb)
     - 0.046 (preb)
     - 0.05
   * - largest switching net onto PARK
     - 0.082 (preb)
     - 0.030 (preb)
     - 0.05
   * - OUTS to BUS_k, largest
     - 0.337
     - 0.095
     - 0.03
   * - OUTS to OUT_k, largest
     - 0.132
     - 0.0295
     - 0.03
   * - LSEL_j or lselb_j onto another slice's OUT or BUS
     - 0.124 (lselb6 to OUT7)
     - 0.006 (LSEL6 to OUT7)
     - 0.03
   * - OUT_k to BUS_k
     - 1.97
     - 0.65
     - as low as cheap
   * - LSEL_k to BUS_k
     - 1.76
     - 0.32
     - as low as cheap

OUTS to BUS_k stays above its target. Of the 0.08 to 0.095 fF that is left,
about 0.07 fF lies between the Metal1 strips over the two contacts of the
spare gate's own halves, which face each other 0.35 um apart across the gate.
Nothing can be drawn between them, so only a smaller spare gate would lower
it.

The wiring of the nets that matter, from the same two runs, in fF:

.. list-table::
   :header-rows: 1

   * - net
     - before
     - after
   * - LINE
     - 9.96
     - 10.95
   * - PARK
     - 23.1
     - 22.8
   * - ICAL
     - 4.87
     - 6.25
   * - OUTS
     - 10.9
     - 16.9
   * - each BUS_k
     - 4.55 to 4.66
     - 2.59 to 2.61
   * - each OUT_k
     - 4.28 to 4.33
     - 4.43 to 4.50

OUTS carries 6 fF more, mostly to the VSS lines beside it, so it brings a
little more charge to PARK at each handover. The array bench below includes
that.

The array bench of the whole circuit at typical, with no mismatch samples,
gives the figures below. Before is the run on the previous drawing's
extracted mux, and after is the run on this drawing's extracted mux. The
schematic column is the run with the mux from its schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic mux
     - extracted, before
     - extracted, after
   * - served-column excursion (refresh_kick), %
     - 1.11
     - 1.87
     - 1.14

The rest of the after run, at typical, is sigma_corr_pct 0.0382,
worst_err_pct 0.216, byp_mean_err_pct 0.330, vdsr_move_uv 20.0,
bus_excursion_mv 8.70 and handover_step_mv 8.12. The refresh_kick row (at
most 0.1%) stays missed, as with the schematic mux.

In that run every held bus moves by 0.27 to 0.61 nA, as a 100 ns average,
at cycle 9 of each slot or at the next slot's start, when OUT_k and the spare
change over. The slot's own bus moves most in slots 2 and 4 to 7, by 0.62 to
1.14 nA 0.3 us after that edge, and bus 6 in slot 6 sets the figure. Around
the start of slot 8, when the spare takes LINE, buses 1 to 7 move by 0.52 to
0.54 nA.
With 1.14% against 1.11% for the schematic mux, the mux wiring now adds little
to the kick. The rest was not broken down on the schematic run, so this note
does not say how much of it is the open item "Served columns kicked when SMP
closes" and how much the column's own return to its bus.
