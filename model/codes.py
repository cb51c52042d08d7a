# Pump codes of each band, (icode, pcode), the logic's reset values. They were chosen with the model at tt, so that
# every band's bandwidth lies between 11 and 19 MHz over its reach inside the output range. Band 5 keeps the codes of
# the transistor loop run.
CODES = {0: (2, 7), 1: (3, 7), 2: (4, 9), 3: (4, 11), 4: (5, 13), 5: (5, 14), 6: (5, 15), 7: (6, 15)}
