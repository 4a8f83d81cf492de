* cap_cmim mismatch pairs, W 17 um, L 17 um (written by characterisation/make_decks.sh)
.param w_um=17 l_um=17
.option seed=3006
.include cmim_pairs.inc
.end
