# Pump match after the resize for mismatch

The pump was resized so that its replica is the size of the source and sink it copies, with the mirrors at four times their fins and a 16-fin amplifier pair. At first the source and its replica had 96 fins and the sink and its replica 48. The pump bench at tt then gave pump_match 7.73% against 5% (net charge of equal 60 ps up and down pulses at vlo, vmid and vhi: −7.73%, −4.96% and −4.28%), with the pump ratio at 6.23 against 5.39 before. The first cut had given 4.85% (−4.85%, −2.53% and −1.02%). With the source and its replica at 84 fins the ratio came back to 5.47, and the match stayed at −8.04%, −5.06% and −4.13%.

The DC currents match. An operating point of the pump alone at tt with 18.9 µA into ibias and both switches on left 0.17, 0.19 and 0.84 µA of about 100 µA at 0.3, 0.4 and 0.5 V on vctl. The error comes from the steering. Sampled in a copy of the bench deck at tt, the sink node fell from 0.286 V to 0.063 V and the source node rose from 0.476 V to 0.639 V while the switch pairs changed over, because the nmos switches both turn off near the crossing of dn and dnb, and the pmos switches likewise. The drain capacitance of the wide source and sink holds the charge of that gap and hands it to vctl when the switch closes, so each pulse acts as if it started at the dummy switch's turn-off. The nmos pair turns off earlier in its edge than the pmos pair, so down ran about 3 ps longer than up (5.79 fC against 6.11 fC in single 60 ps pulses at 0.4 V). Added capacitance confirmed the cause. With the pass gates at 96 fins (−7.60%, −4.41% and −3.40% on their own), 10 fF on the source node gave −9.91% at vlo, 20 fF gave −11.18%, 10 fF on the sink node gave −11.49%, and 20 fF on both gave −14.68%. Four times the source-mirror decoupling (800 fF) and 150 fF on each output gate moved vlo by less than 0.3%, and the dummy buffer's pair at 8 fins in place of 32 changed nothing.

The fix is a sink two fins narrower than its 48-fin replica, which takes about 4% off the down current and cancels the longer down pulse. The pump bench then gave −3.48%, −0.32% and +0.81% at tt (pump_match 3.48%), and 45 fins gave −1.34%, +1.81% and +2.99%. The narrower sink moves the static phase error with no mismatch at ss from +0.56 ps (48 fins) to −1.55 ps (46 fins) and −2.66 ps (45 fins), so 46 fins is kept. The pass gates are 96 fins, four times as before, like the mirror gates that they part from their decoupling capacitors.

These runs were made from the schematic on 2026-12-24, each with `signoff sim signoff/mdll.toml cp --corner tt -j 1` in a scratch copy of the tree whose pump bench also printed the dummy and replica nodes. The static phase errors are single runs of the pfdcp deck at ss with no offsets, made by the bench's own deck and measurement code.
