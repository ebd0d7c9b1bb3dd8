Crossings outside the locked corners
====================================

The locked corners pair slow process with 1.08 V, 0 C and the wcs passives,
and fast process with 1.32 V, 70 C and the bcs passives. The short benches of
each block also ran where the allowed ranges cross: slow process at 1.08 V and
70 C, fast process at 1.08 V and 70 C, and each process with the passives at
the opposite extreme (corners slow_bcs and fast_wcs of
signoff/crossings/passives.toml). The slow corner itself is the slow and cold
case. Every run is one `signoff sim` of commit 4093d56 with ``--samples 0``,
with bls_sinkarray from its extracted layout and bls_ref, bls_tmux and
bls_pixel from their schematics. The hold bench runs at 70 C at every process,
as its row does, so its slow and cold case is the slow and hot one.

Commands (BENCH is startup, busrange, settle, hold, testpad, noise, loop,
booster or bypass_level):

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
   * - startup.time_us (40, own row)
     - 25.2
     - 30.4
     - 23.9
     - 25.2
     - 27.6
     - yes
   * - busrange.delta_pct (2)
     - 0.016
     - 0.060
     - 0.030
     - 0.019
     - 0.078
     - yes
   * - settle.error_pct (0.5)
     - 0.014
     - 0.033
     - 0.0099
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
   * - hold.drift_pct at 70 C, bus 0.3 and 0.8 V (1)
     - 0.056
     - 0.280
     - 0.056
     - 0.067
     - 0.146
     - yes
   * - testpad.error_pct (1)
     - 0.014
     - 0.011
     - 0.0098
     - 0.016
     - 0.0099
     - yes
   * - noise.held_noise_pct (0.2, own row, estimate)
     - 0.100
     - 0.106
     - 0.094
     - 0.108
     - 0.097
     - yes
   * - loop.phase_margin_deg (at least 60, own row)
     - 95.0
     - 95.6
     - 94.7
     - 95.8
     - 94.9
     - yes
   * - booster.phase_margin_deg (at least 60, own row)
     - 69.0
     - 66.6
     - 68.1
     - 69.0
     - 66.3
     - yes
   * - bypass_level.ical_err_pct (1, own row)
     - 0.068
     - 0.347
     - 0.062
     - 0.068
     - 0.235
     - yes
   * - bypass_level.nd_match_mv (0.5, own row)
     - 0.24
     - 0.29
     - 0.46
     - 0.24
     - 0.25
     - yes
   * - bypass_level.headroom_mv (at least 50, own row)
     - 215
     - 95
     - 159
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

Every block meets its rows at every crossing. The regulated cascode holds the
sink drain at VDSR at the two hot cases at 1.08 V, where the plain cascode had
missed the bus range (2.01% and 3.32%), so the bus range now stays under 0.08%.
The closest margins are the cascode's room in calibration at the fast process
(93 to 95 mV against 50 mV), VDSR at slow process and 70 C (244 mV against
250 mV) and the sink drain match there (0.46 mV against 0.5 mV), which rise
with temperature because VDSR does.
