Crossings outside the locked corners
====================================

The locked corners pair slow process with 1.08 V, 0 C and the wcs passives,
and fast process with 1.32 V, 70 C and the bcs passives. The short benches of
each block also ran where the allowed ranges cross: slow process at 1.08 V and
70 C, fast process at 1.08 V and 70 C, and each process with the passives at
the opposite extreme (corners slow_bcs and fast_wcs of
signoff/crossings/passives.toml). The slow corner itself is the slow and cold
case. Every run is one `signoff sim` of commit bcec608 or later with
``--samples 0``, with bls_sinkarray from its extracted layout and bls_ref,
bls_tmux and bls_pixel from their schematics. The hold bench runs at 70 C at
every process, as its row does.

Commands (BENCH is startup, busrange, settle, hold, testpad, noise or loop):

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
     - 15.9
     - 23.6
     - 20.5
     - 19.5
     - 27.7
     - yes
   * - busrange.delta_pct (2)
     - 1.54
     - 3.32
     - 2.01
     - 1.52
     - 3.38
     - no, at 70 C
   * - settle.error_pct (0.5)
     - 0.022
     - 0.094
     - 0.015
     - 0.027
     - 0.085
     - yes
   * - settle.bus_error_pct (0.5, own row)
     - 0.0018
     - 0.010
     - 0.0015
     - 0.0022
     - 0.0063
     - yes
   * - hold.drift_pct at 70 C (1)
     - 0.061
     - 0.267
     - 0.061
     - 0.042
     - 0.100
     - yes
   * - testpad.error_pct (1)
     - 0.140
     - 0.120
     - 0.067
     - 0.149
     - 0.121
     - yes
   * - noise.held_noise_pct (0.2, own row, estimate)
     - 0.090
     - 0.083
     - 0.084
     - 0.098
     - 0.077
     - yes
   * - loop.phase_margin_deg (at least 60, own row)
     - 97.8
     - 98.4
     - 97.0
     - 99.1
     - 97.3
     - yes

The bus range is missed wherever the sinks run hot. At 70 C a sink at about
130 mV of drain voltage is only 4.4 thermal voltages into saturation, and the
cascode lets its drain move by about 10 mV as the bus goes from 0.3 to 0.8 V.
The drain voltage cannot rise at the fast process, where the cascode needs
its headroom in calibration (161 mV against 148 mV). The two hot cases at
1.08 V stand as rows of the project's own (bus_range_slow_hot and
bus_range_fast_low), unmet and pending with their figures, and the fast case
with wcs passives is listed beside them. The same mechanism puts the typical
corner, which no bus-range row names, at 2.7%.

The noise figures come from the noise bench after its gm/ID read was moved
off the first point of its sweep. At slow_bcs that first point had landed off
the curve and read 2.8 /V instead of 10.5 /V, which would have cut the
estimate to a quarter.
