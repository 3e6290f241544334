from ostrel.model.logic.bits import field, signed, unsigned


def test_unsigned_keeps_the_low_bits():
    assert unsigned(-1, 5) == 31
    assert unsigned(0x1_23, 8) == 0x23


def test_signed_takes_the_top_bit_as_sign():
    assert signed(0x1F, 5) == -1
    assert signed(0x0F, 5) == 15
    assert signed(0x10, 5) == -16
    assert signed(-17, 5) == 15


def test_field_is_a_part_select():
    assert field(0b1101_0110, 4, 4) == 0b1101
    assert field(-1, 3, 2) == 3
