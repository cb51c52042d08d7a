# Pump codes of each band, (icode, pcode), the logic's reset values. They were chosen with the model at all three
# corners for the phase-step rows at every lock point (the step_settling and step_frequency rows), with peaking under
# 1.3 dB and the widest bandwidth under 19.5 MHz. The transconductor's gmp is 2.3 times larger at fast than at slow
# at the bottom of the window, so a band's bandwidth moves by about 2.4 times over its reach and the corners, and
# band 2 cannot keep 8 MHz at its narrowest without passing 20 MHz at its widest. Band 7 reaches no output frequency
# and takes the codes of band 6.
CODES = {0: (1, 5), 1: (1, 5), 2: (2, 5), 3: (2, 7), 4: (3, 8), 5: (3, 10), 6: (2, 15), 7: (2, 15)}
