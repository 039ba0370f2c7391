# Requirements for parts not built yet

These rules come from the second review of the plan. Each belongs to a part that does not exist yet, so no simulation of ours could show the case. The part takes the rule into its description and its benches when it is built, and its row in `signoff/pending` names the case until then.

## Filter benches (gmc_lpf, gm_tune)

- **Start-up from zero (case 1).** The supply bench adds a transient from zero, once with VDD before IBIAS and once the reverse. It reads idd_ua at the end and prints no figure unless VTUNE and the outputs reach their operating-point values. The `.op` alone can find the wanted solution of a part that does not start.
- **Loop settling (case 2).** At every corner a transient pulses a small common-mode current into both node pairs (x and the output) and a current into VTUNE. The bench fails unless all of them settle within a time that the bench states. A growing common-mode pole pair or a slow VTUNE loop is invisible to `.op`, `.ac`, `.noise` and a short hd3 run.
- **Output load (case 3 of the filter, review case 4).** The port table states a load range per side for VOUTP and VOUTN. C2 is sized with the nominal load included, the ac, hd3 and noise benches run at both ends of the range, and the ac bench measures the passband peak. With 5 pF per side and no allowance, Q goes from 0.707 to 1.15 and the response peaks by 2.1 dB at f0 = 6.0 MHz, which trimming cannot mend because it scales every G together.
- **Replica offset (case 5).** The replica's offset is budgeted. IBIAS times Ra is only 38 mV, so a 3 sigma replica offset of 5.1 mV moves G Ra to 1.15 and, after trim, the tail current by up to 37 %. The replica's DC drive or its matching is raised until the 3 sigma error in G fits, and the trimmed ac and supply benches run over mismatch at ss_hot and ff_hot_slow_rc.

## Spiral read-back (spiral, scripts/readback.py)

- **Dout and continuity (case 3).** The read-back also measures dout and traces one path from LA to LB through TopMetal2, TopVia2 and TopMetal1 for every spiral, since DRC sees no error in a missing via and the LVS item of each spiral stays open. Its test shapes include a spiral with a missing underpass via and one drawn with the wrong dout.
