* Top-level wire loads of the channel, for the decks of the models configuration
cw_vref xdut.vref 0 30f
cw_nbias xdut.nbias 0 30f
cw_ncas xdut.ncas 0 30f
