FRACTION_BITS = 20
MODULUS = 1 << FRACTION_BITS
LFSR_BITS = 23
LFSR_SEED = 0x2C91B5
RESET_MODULUS = 16


class Mash:
    """Bit-exact reference of the modulator in rtl/mash.sv."""

    def __init__(self, n_int=16, n_frac=0, dither=True):
        self.n_int = n_int
        self.n_frac = n_frac
        self.dither = dither
        self.reset()

    def reset(self):
        self.lfsr = LFSR_SEED
        self.dither_last = 0
        self.acc = [0, 0, 0]
        self.carry1 = [0, 0, 0]
        self.carry2 = [0, 0, 0]
        self.carry3 = [0, 0, 0]
        self.p = RESET_MODULUS

    def rising_edge(self):
        msb = (self.lfsr >> (LFSR_BITS - 1)) & 1
        tap = (self.lfsr >> 17) & 1
        dither_now = int(self.dither and msb and self.n_frac != 0)

        # x[n] = F + d[n] - d[n-1], with the dither dropped at F = 0
        if self.n_frac == 0:
            x = 0
        else:
            x = self.n_frac + dither_now - self.dither_last

        # each stage adds last cycle's residue of the stage before
        acc1, acc2, acc3 = self.acc
        sum1 = acc1 + x
        sum2 = acc2 + acc1
        sum3 = acc3 + acc2
        self.acc = [sum1 % MODULUS, sum2 % MODULUS, sum3 % MODULUS]
        self.carry1 = [sum1 // MODULUS] + self.carry1[:2]
        self.carry2 = [sum2 // MODULUS] + self.carry2[:2]
        self.carry3 = [sum3 // MODULUS] + self.carry3[:2]

        self.lfsr = ((self.lfsr << 1) | (msb ^ tap)) & ((1 << LFSR_BITS) - 1)
        self.dither_last = dither_now

    def offset(self):
        """y[n] = c1[n-2] + (1 - z^-1) c2[n-1] + (1 - z^-1)^2 c3[n]."""
        c1, c2, c3 = self.carry1, self.carry2, self.carry3
        return c1[2] + (c2[1] - c2[2]) + (c3[0] - 2 * c3[1] + c3[2])

    def falling_edge(self):
        self.p = (self.n_int + self.offset()) % 32
        return self.p

    def cycle(self):
        """One reference period: rising edge, then the output register on the falling edge."""
        self.rising_edge()
        return self.falling_edge()

    def run(self, cycles):
        return [self.cycle() for _ in range(cycles)]


def channel_fraction(f_out_hz, f_ref_hz=160e6, n_int=16):
    """Fraction word of a channel, f_out = 2 f_ref (n_int + F / 2^20); exact channels only."""
    ratio = f_out_hz / (2 * f_ref_hz) - n_int
    word = round(ratio * MODULUS)
    if not 0 <= word < MODULUS or abs(word - ratio * MODULUS) > 1e-6:
        raise ValueError(f"{f_out_hz} Hz is not an exact channel of the frequency plan")
    return word
