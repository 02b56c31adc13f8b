# Loop capacitor by band group

The first way tried to hold the loop gain at ff (DR-31) switched the loop capacitor with the band: 1.0 pF for bands 0 to 3, 1.5 pF for bands 4 to 7 and 3.0 pF from band 8, by bottom-plate nmos switches decoded from b2 to b4. The pump bench (benches/cp.sp, runs of 2026-12-21 with the widest group) then missed its own 5 mV preset bound by far: 24.9 mV at tt and 41.9 mV at ss after the 4 ns preset window, against 3.6 mV at tt with 1.5 pF in the same bench, and 11 mV at ss in the earlier corner runs, which already missed the bound there. The ladder tap has to supply twice the charge through the same preset switch, and the search presets vctl for only three reference cycles before a reading at the least settle count.

Fix: the capacitor stays 1.5 pF and the pump ratio falls with the band instead. The copy of the pump's input mirror has three legs of 2 fins, and bands 0 to 3, 4 to 7 and 8 to 31 use three, two and one of them, so the presets and the replica loop see no change. A series switch in each leg alone lowered the pump current by 6% (116.4 to 109.0 uA at tt), so the diode has a switch of twice the width at the same current density.
