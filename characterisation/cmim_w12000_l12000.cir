* cap_cmim mismatch pairs, W 12 um, L 12 um (written by characterisation/make_decks.sh)
.param w_um=12 l_um=12
.option seed=3005
.include cmim_pairs.inc
.end
