from numba import njit


@njit(cache=False)
def unsigned(value, width):
    """The low width bits of value, as an unsigned number."""
    return value & ((1 << width) - 1)


@njit(cache=False)
def signed(value, width):
    """The low width bits of value, as a two's complement number."""
    value &= (1 << width) - 1
    if value >> (width - 1):
        return value - (1 << width)
    return value


@njit(cache=False)
def field(value, low, width):
    """Bits low to low + width - 1 of value, as a part-select gives them."""
    return (value >> low) & ((1 << width) - 1)
