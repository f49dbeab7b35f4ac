# vtoi: Rv at a width the kit cannot draw

Rv was res_high_po at w = 1 um, l = 30 um. The model takes any width, so it simulated well, but the kit's
generator draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so Rv could never be laid out. We
moved it to w = 1.41 um, l = 42.75 um, which gives the same 10.1 kohm at tt and stays within 0.4 % of the
old resistor at ss and ff (the narrower the resistor, the more its poly width bias moves it). Kv/f depends
on the divider ratio behind V0 and not on Rv, so the divider stays at 0.35 um. tests/test_cells.py now
rejects any res_high_po of another width in cells/.
