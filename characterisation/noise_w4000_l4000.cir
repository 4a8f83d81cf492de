* hv MOS gate-referred noise, W 4 um, L 4 um (written by characterisation/make_decks.sh)
.param w_um=4 l_um=4
.include mos_noise.inc
.end
