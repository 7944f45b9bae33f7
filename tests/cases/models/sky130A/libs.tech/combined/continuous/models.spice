* models of the case library: none
