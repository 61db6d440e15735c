"""adsel_sc_dh: double-height SKY130 mux and tri-state cells, drawn from rule and topology tables."""
