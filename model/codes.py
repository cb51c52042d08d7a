# Pump codes of each band, (icode, pcode), the logic's reset values. They were chosen with the model at all three
# corners for the phase-step rows at every lock point (the step_settling and step_frequency rows), with peaking under
# 1.3 dB and the widest bandwidth under 19.5 MHz. The transconductor's gmp is 2.3 times larger at fast than at slow
# at the bottom of the window, so a band's bandwidth moves by about 2.4 times over its reach and the corners. With
# the band DAC's base at 0.10 mA the low bands serve lower in the window, where gmp is larger, so bands 0, 2 and 4
# were chosen again: band 3 then reaches 19.1 MHz at its widest (fast).
# Band 5 serves 5 GHz at the slow corner, and at tt only on a part whose band current runs low. It took (3, 15),
# the widest bandwidth the pump allows at slow, until the mismatch bench at tt put it at 37.2 MHz at the bottom of its
# reach on 9 of the 16 seeds. (1, 11) reads 8.8 to 9.2 MHz, 3.5 ps and 32 ppm at slow, and 22.6 MHz at its widest
# over the seeds at tt, under band 2's 22.8 MHz there (model bench parameters at slow and mismatch bench seeds at
# tt, schematic, with the servoed proportional pump). (1, 9) read 16.9 MHz over the seeds but took the jitter
# estimate at slow from 2.36 to 3.51 ps with its 7 MHz bandwidth, and band 2, which no stored code pair can hold
# under 20 MHz over the seeds, keeps the row unmet either way. Bands 6 and 7 reach no output frequency at these
# corners and keep the codes of the earlier band table. With the integral path at 16 pF and 4 uA a code, band 2's (2, 4) read 21.8 ps and 141 ppm after the phase step at slow (N = 12), so it
# takes (1, 5): 9.2 ps and 78 ppm at slow, and 19.5 MHz at its widest at fast (model bench, schematic). On the same
# path band 4's (1, 7) read 139 ppm at slow, N = 16, at the window top; (1, 8) reads 86 ppm there, and 18.6 MHz at
# its widest at fast, where (1, 9) would read 22.1 MHz (model bench parameters of commit d47582b, schematic).
CODES = {0: (1, 3), 1: (1, 4), 2: (1, 5), 3: (2, 6), 4: (1, 8), 5: (1, 11), 6: (2, 15), 7: (2, 15)}
