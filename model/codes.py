# Pump codes of each band, (icode, pcode), the logic's reset values. Bands 0 to 5 were chosen with the model at all
# three corners, for peaking under 1.2 dB and the narrowest bandwidth above 5 MHz with the widest as low as those
# allow. In band 5, where the loop runs lock at tt and fast, icode 2 with pcode 9 (16.0 MHz widest, 0.52 dB) was
# taken over the narrowest choice (icode 3 with pcode 8: 14.0 MHz, 0.89 dB) for its damping. Band 6 reaches 5 GHz
# only at the slow corner and keeps the codes of its loop run there, and band 7 reaches no output frequency.
CODES = {0: (1, 3), 1: (1, 4), 2: (1, 5), 3: (1, 6), 4: (2, 7), 5: (2, 9), 6: (5, 15), 7: (6, 15)}
