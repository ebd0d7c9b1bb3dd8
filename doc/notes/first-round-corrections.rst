First-round corrections in the judged round
===========================================

The model bench first compared the model with the transistors at the middle
of each slot of the second round, as the array bench judges sigma. Without
mismatch the two agreed within 0.10 pp. Over the eight fixed-seed samples at
typical the gap was 0.21 to 0.80 pp, and the worst gaps sat in the first slots
of the round: 0.80 pp on bus 7 in slot 0 of sample 4, where the transistors
read 3.00% above the reference and the model 2.20%.

Cause
-----

At the middle of slot 0 of the second round, columns 1 to 7 and the spare
still carry the correction of their first refresh. In the first round a column
is refreshed while every later column is still in bypass, with its gate on
VB, and with mismatch those corrections differ from the ones made once every
column holds. The model carries one pedestal per column, fitted from a
second-round refresh of its block run, where every other column holds. Run on
to a third round, the same transistor run of sample 4 agrees with the model
within 0.34 pp, and its corrected sigma falls from 0.46% to 0.18%.

Over the eight samples at typical, with the array bench's figures from the CI
run of commit 7bb67db and the third round from the model bench
(`signoff sim signoff/buslinesink.toml model --corner typical`, extracted
array):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Sample
     - sigma_corr, second round
     - sigma_corr, third round
     - agree_pp, third round
   * - 1
     - 0.293%
     - 0.109%
     - 0.136
   * - 2
     - 0.293%
     - 0.153%
     - 0.147
   * - 3
     - 0.176%
     - 0.114%
     - 0.161
   * - 4
     - 0.462%
     - 0.182%
     - 0.343
   * - 5
     - 0.160%
     - 0.121%
     - 0.101
   * - 6
     - 0.216%
     - 0.142%
     - 0.182
   * - 7
     - 0.157%
     - 0.129%
     - 0.096
   * - 8
     - 0.195%
     - 0.138%
     - 0.151

This also explains why the corrected sigma at typical rose from 0.06 to 0.09%
to 0.16 to 0.46% when the reference was rebuilt on unit devices. Most of the
spread in the judged round comes from the first-round corrections, not from
the output conductance of the columns, which had been the suspected cause.

Fix
---

The model bench now compares in the third round (benches/model_array.sp),
where every column carries a correction made with the others held, as in its
block run. The array bench keeps the second round that the specification
names for sigma. Once READY is high a user sees at most one round of
first-round corrections, since READY rises after nine refresh slots. A
sequencer that holds READY low for a second round would let the judged round
see only settled corrections, at the cost of 90 us more start-up. That change
has not been made.
