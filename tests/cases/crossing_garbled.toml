# The comparator bench's chop figure pasted with its unit
[crossing]
chop_error_pct = "1.1%"
