# Block runs with no bound on the cores

The CI run of 1a57849 (signoff run, eight cores) failed its spec check: band_overlap, which comes from the line deck alone, failed at one corner without any fault, where the CI run of cbb6617 had met it at all three (52.8% at ss). The line deck did not change between the two. What changed is that d07ab87 made the model bench and the loop bench's refit start every block run at once: bias, pump, detector and two line scans, then the band's five levels beside two drift runs. signoff starts up to eight benches together, so the three model benches and three refits put some thirty ngspice runs on eight cores beside the three line decks, which take 23 minutes each on a shared machine (CI run of cbb6617). The part of the CI output that reached us ends with the pending list and does not show the line rows' own text, so a time-out of the line deck is the cause inferred from the timing, not read from a log.

Fix: the block runs of one bench take at most four cores (BLOCK_RUNS in tools/mdllbench/blocks.py), which fills the machine when a fault reruns the model bench two corners at a time; the transistor lock runs of the loop bench, which are its longest path, are not bounded by it. The line bench gets minutes = 100 and the model bench 90 in signoff/mdll.toml, because in the spec check they share the cores with every other bench and their time there follows the machine's load, not their own length.
