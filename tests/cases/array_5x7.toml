# Four capacitors of 17, 13, 3 and 2 units in 5 rows by 7 columns, with no dummies.
# No common-centroid placement exists, yet every group can have its centroid at
# the array centre. C. F. T. Soares, "Methods to improve the design and layout of
# analog filters in CMOS integrated circuits" (in Portuguese), D.Sc. thesis,
# COPPE, Federal University of Rio de Janeiro, 2009, section III.1, Fig. III.4.
rows = 5
cols = 7
seed = 1

[groups]
E = 17
F = 13
G = 3
H = 2

# Fig. III.5(a) of the same thesis, one placement that is insensitive to linear gradients
[reference]
placement = [
    "EFFEEEE",
    "GEFEGFF",
    "EHFFEHE",
    "EFFEFFF",
    "FEEEEGE",
]
