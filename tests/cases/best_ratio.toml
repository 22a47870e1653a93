# 0.4376 within 2% and within 1%, from section I.1 of C. F. T. Soares, "Methods to
# improve the design and layout of analog filters in CMOS integrated circuits"
# (in Portuguese), D.Sc. thesis, COPPE, Federal University of Rio de Janeiro, 2009
[[case]]
ratio = 0.4376
tolerance = 0.02
numerator = 4
denominator = 9
error_pct = 1.56

[[case]]
ratio = 0.4376
tolerance = 0.01
numerator = 7
denominator = 16
error_pct = 0.023
