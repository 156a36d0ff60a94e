# trim target
VTARGET = 1.200

# 5-bit trim code
CODE_MIN = 0
CODE_MAX = 31
CODE_MID = 16
