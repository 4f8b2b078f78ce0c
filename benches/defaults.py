"""Default register codes of the slice, used by every bench until the register block holds them."""

DEFAULTS = {
    "inj": 12,        # injection current, inj/16 of iring
    "pw": 3,          # pulse width code
    "pdtrim": 8,      # phase detector sampling trim, mid code
}
