# A temperature of 400 digits; its refusal must still be one short line.
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 1234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890123456789012345678901234567890
