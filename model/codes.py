# Pump codes of each band, (icode, pcode), the logic's reset values. Bands 0 to 4 were chosen with the model at all
# three corners, for peaking under 1.2 dB and the narrowest bandwidth above 5 MHz with the widest as low as those
# allow. Bands 5 and 6 keep the codes of the transistor loop runs, and band 7 reaches no output frequency.
CODES = {0: (1, 3), 1: (1, 4), 2: (1, 5), 3: (2, 5), 4: (2, 6), 5: (5, 14), 6: (5, 15), 7: (6, 15)}
