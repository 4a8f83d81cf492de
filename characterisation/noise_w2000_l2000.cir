* hv MOS gate-referred noise, W 2 um, L 2 um (written by characterisation/make_decks.sh)
.param w_um=2 l_um=2
.include mos_noise.inc
.end
