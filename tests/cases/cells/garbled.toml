[library]
cells = [
    "mirror_n_w2p00_l1p00_r1",
