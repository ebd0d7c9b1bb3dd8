Crossings outside the locked corners
====================================

The locked corners pair slow process with 1.08 V, 0 C and the wcs passives,
and fast process with 1.32 V, 70 C and the bcs passives. The short benches of
each block also ran where the allowed ranges cross: slow process at 1.08 V and
70 C, fast process at 1.08 V and 70 C, and each process with the passives at
the opposite extreme (corners slow_bcs and fast_wcs of
signoff/crossings/passives.toml). The slow corner itself is the slow and cold
case. Every run is one `signoff sim` of commit 4d980f0 with ``--samples 0``,
with every block from its extracted layout, and the slow and cold figures are
those of the CI run of the same commit. The hold bench runs at 70 C at every
process, as its row does, so its slow and cold case is the slow and hot one.

Commands (BENCH is startup, busrange, settle, hold, testpad, noise, loop,
booster or bypass_level; the benches of the blocks' own configurations,
ref_copy, line_leak and follower, run with signoff/bls_ref.toml,
signoff/bls_tmux.toml and signoff/bls_pixel.toml in place of
signoff/buslinesink.toml):

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Command
   * - slow, cold
     - ``signoff sim signoff/buslinesink.toml BENCH --corner slow --samples 0``
   * - fast, 1.08 V, 70 C
     - ``signoff sim signoff/buslinesink.toml BENCH --corner fast --samples 0 --at vdd=1.08``
   * - slow, 1.08 V, 70 C
     - ``signoff sim signoff/buslinesink.toml BENCH --corner slow --samples 0 --at temp=70``
   * - slow, bcs passives
     - ``signoff sim signoff/crossings/passives.toml BENCH --corner slow_bcs --samples 0``
   * - fast, wcs passives
     - ``signoff sim signoff/crossings/passives.toml BENCH --corner fast_wcs --samples 0``

Figures, with the limit of the row that the figure serves:

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure (limit)
     - slow, cold
     - fast, 1.08 V, 70 C
     - slow, 1.08 V, 70 C
     - slow, bcs
     - fast, wcs
     - Met
   * - startup.time_us, 10 us ramp, PAD on 1 MOhm (40, own row)
     - 26.7
     - 32.6
     - 28.0
     - 27.2
     - 25.0
     - yes
   * - busrange.delta_pct, held droop included (2)
     - 0.017
     - 0.058
     - 0.030
     - 0.020
     - 0.076
     - yes
   * - settle.error_pct (0.5)
     - 0.014
     - 0.033
     - 0.0095
     - 0.015
     - 0.019
     - yes
   * - settle.bus_error_pct (0.5, own row)
     - 0.0013
     - 0.0063
     - 0.00069
     - 0.0016
     - 0.0026
     - yes
   * - hold.drift_pct at 70 C, bus 0.3 and 0.8 V, one column held, the others
       in bypass (1)
     - 0.055
     - 0.279
     - 0.055
     - 0.066
     - 0.144
     - yes
   * - testpad.error_pct (1)
     - 0.014
     - 0.0097
     - 0.0092
     - 0.015
     - 0.0079
     - yes
   * - noise.held_noise_pct (0.2, own row, estimate)
     - 0.106
     - 0.106
     - 0.094
     - 0.113
     - 0.097
     - yes
   * - loop.phase_margin_deg (at least 60, own row)
     - 95.1
     - 95.8
     - 94.8
     - 95.9
     - 95.0
     - yes
   * - booster.phase_margin_deg (at least 60, own row)
     - 68.9
     - 66.6
     - 68.1
     - 68.9
     - 66.3
     - yes
   * - bypass_level.ical_err_pct (1, own row)
     - 0.067
     - 0.345
     - 0.061
     - 0.067
     - 0.235
     - yes
   * - bypass_level.nd_match_mv (0.5, own row)
     - 0.24
     - 0.28
     - 0.46
     - 0.24
     - 0.23
     - yes
   * - bypass_level.headroom_mv (at least 50, own row)
     - 215
     - 95
     - 160
     - 215
     - 93
     - yes
   * - bypass_level.vdsr_mv (at most 250, own row)
     - 216
     - 173
     - 244
     - 216
     - 175
     - yes
   * - bypass_level.supply_na (350, own row)
     - 338
     - 344
     - 340
     - 338
     - 344
     - yes
   * - ref_copy.copy_err_pct (1, bls_ref)
     - 0.055
     - 0.314
     - 0.056
     - not run
     - not run
     - yes
   * - line_leak.leak_pa at 70 C (100, bls_tmux)
     - 2.7
     - 5.4
     - 2.7
     - not run
     - not run
     - yes
   * - follower.gain (at least 0.64, bls_pixel)
     - 0.758
     - 0.727
     - 0.734
     - not run
     - not run
     - yes

Every block meets its rows at every crossing. The regulated cascode holds the
sink drain at VDSR at the two hot cases at 1.08 V, where the plain cascode had
missed the bus range (2.01% and 3.32%), and the busrange bench reads under
0.08% there. Its figures carry the droop of the held current, which offsets
part of the change with bus level, so they understate the column's
sensitivity to its bus. The start-up figures hold for the bench's ramp and pad
load, and a pad held at a bias during power-up slows start-up (buslinesink
datasheet, Results).
The closest margins are the cascode's room in calibration at the fast process
(93 to 95 mV against 50 mV), VDSR at slow process and 70 C (244 mV against
250 mV) and the sink drain match there (0.46 mV against 0.5 mV), which rise
with temperature because VDSR does. Start-up at fast process and 1.08 V takes
32.6 us against the 40 us of the own row, 2.2 us more than with the reference
and the mux from their schematics.

The passive crossings were not run for ref_copy, line_leak and follower. The
mux and the pixel hold no passive device, and in bls_ref only the rppd between
IREF and VB and the capacitors, none of which carries current at the operating
point that ref_copy reads.
