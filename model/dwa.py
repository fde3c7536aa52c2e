"""Data-weighted averaging of the four DAC units: the model's pointer.

The quantizer gives n = 0..4 comparators high. The n units starting at the
pointer are selected (i = ptr .. ptr + n - 1, modulo 4), and the pointer then
moves on by n. So every unit is used once before any is used twice, and the
unit mismatch error is first-order shaped.
"""

UNITS = 4
RESET_PTR = 0
RESET_CODE = 2


def popcount(c):
    """The code from the comparators' outputs: how many are high (bubble-proof)."""
    if not 0 <= c < 1 << UNITS:
        raise ValueError(f"comparator word {c!r} is not {UNITS} bits")
    return bin(c).count("1")


def selection(ptr, n):
    """The 4-bit select word: units ptr .. ptr + n - 1 (mod 4)."""
    if not 0 <= ptr < UNITS or not 0 <= n <= UNITS:
        raise ValueError(f"pointer {ptr!r} or code {n!r} out of range")
    word = 0
    for k in range(n):
        word |= 1 << ((ptr + k) % UNITS)
    return word


RELEASE_EDGES = 2  # the logic leaves reset on the second lclk edge after rst_n rises


class Pointer:
    """The DWA pointer and output register, clocked once a sample.

    rst_n low resets at once; its release passes a two-stage synchroniser on
    lclk, so the pointer first moves on the third edge after rst_n rises.
    While the logic is in reset, sel = 0011 and dout = 2 (code 2).
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.ptr = RESET_PTR
        self.dout = RESET_CODE
        self.released = 0  # synchroniser stages set since rst_n rose

    @property
    def in_reset(self):
        return self.released < RELEASE_EDGES

    def sel(self, c):
        """The units selected for comparator word c before the clock edge."""
        if self.in_reset:
            return selection(RESET_PTR, RESET_CODE)
        return selection(self.ptr, popcount(c))

    def clock(self, c):
        """A rising lclk with rst_n high: the pointer moves on by n, dout takes n."""
        if self.in_reset:
            self.released += 1
            return self.dout
        n = popcount(c)
        self.ptr = (self.ptr + n) % UNITS
        self.dout = n
        return n
