* tt_0c_1p5v_flat: tt, passives nom, 0 C, 1.5 V
.end
