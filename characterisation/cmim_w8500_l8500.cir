* cap_cmim mismatch pairs, W 8.5 um, L 8.5 um (written by characterisation/make_decks.sh)
.param w_um=8.5 l_um=8.5
.option seed=3004
.include cmim_pairs.inc
.end
