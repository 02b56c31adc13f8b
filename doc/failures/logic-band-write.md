# Band write leaving fail with the old band

A band written while the controller was in fail left fail on the same clock edge that loaded the register, so the confirmation that followed read the old override band and not the written one. The logic bench showed it in its override case, run on trial model parameters before the fitted ones existed: a 2T band failed, a good band was written, and the controller confirmed the 2T band again and went back to fail.
The register block now delays the band-written strobe by one clock, so the sequencer restarts once the new band is in the register.
