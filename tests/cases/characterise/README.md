# Characteriser cases

point_tt.out is the output of the deck that `fabcml.characterise.deck` writes for mcml_buf_1 at tt with one slew (50 ps) and one load (5 fF), run by `fabcml.ngspice.run_decks` (ngspice 45, the kit's .spiceinit, PDK=ihp-sg13g2) on the netlists of `signoff extract signoff/central.toml mcml_buf_1 mcml_bias`. It begins with the outputs' static levels (level_y_low and the like), from which the run sets every output threshold. The tests change its FIG lines where they need a garbled, missing or failed measure, or an output that hardly swings.
