# FFE choice whose code does not fit in 3 bits
corner = "ss"
ffe = 9
