"""Clock, reset and code sources for the benches of the whole DAC.

clk rises at n T and falls at n T + T/2, with 100 ps edges. Code launched on the falling edge
of sample m is registered on the next rising edge and switches the cells on the falling edge
after that, so output sample m starts one period after its code was launched.
"""

PERIOD = 10e-9
EDGE = 100e-12
SOURCE_OHMS = 50


def falling(index, period=PERIOD):
    """Middle of the falling edge of clk that launches code index."""
    return period / 2 + index * period + EDGE / 2


def output_start(index, period=PERIOD):
    """The falling edge that switches the cells to code index."""
    return falling(index + 1, period)


def bit_points(levels, period=PERIOD):
    """Each logic level is held from one falling edge of clk to the next, changing within the edge."""
    points, last = [(0.0, levels[0])], levels[0]
    for index, level in enumerate(levels[1:], start=1):
        if level != last:
            start = falling(index, period) - EDGE / 2
            points += [(start, last), (start + EDGE, level)]
            last = level
    return points


def code_sources(codes, period=PERIOD):
    lines = []
    for bit in range(8):
        points = bit_points([(code >> bit) & 1 for code in codes], period)
        pairs = " ".join(f"{time:.6e} {'{vdd}' if level else 0}" for time, level in points)
        lines += [f"vcode{bit} code{bit}_source 0 pwl({pairs})", f"rcode{bit} code{bit}_source code{bit} {SOURCE_OHMS}"]
    return lines


def clock_source(period=PERIOD):
    high = period / 2 - EDGE
    return [f"vclk clk_source 0 pulse(0 {{vdd}} 0 {EDGE:.3e} {EDGE:.3e} {high:.4e} {period:.4e})",
            f"rclk clk_source clk {SOURCE_OHMS}"]


def reset_source(release=7.5e-9):
    return [f"vrst rst_n_source 0 pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}})", f"rrst rst_n_source rst_n {SOURCE_OHMS}"]


def static_sources(trim):
    """trim pins at logic levels through the source resistance, and vref 0.600 V through 1 kohm."""
    lines = []
    for bit in range(5):
        level = "{vdd}" if (trim >> bit) & 1 else "0"
        lines += [f"vtrim{bit} trim{bit}_source 0 {level}", f"rtrim{bit} trim{bit}_source trim{bit} {SOURCE_OHMS}"]
    return lines + ["vref vref_source 0 0.6", "rref vref_source vref 1k"]


def dac_lines(codes, trim=16, period=PERIOD):
    """The whole DAC with its supplies, stimulus and load fixture, output currents through ammeters."""
    lines = ["vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}"]
    lines += clock_source(period) + reset_source() + code_sources(codes, period=period) + static_sources(trim)
    lines += ["xdac vdda 0 vddd 0 clk rst_n code0 code1 code2 code3 code4 code5 code6 code7",
              "+ trim0 trim1 trim2 trim3 trim4 vref outp outn lawn_dac",
              "* ammeters between the outputs and the load fixture",
              "vmeasp outp_load outp 0", "vmeasn outn_load outn 0",
              "xload outp_load outn_load vdda 0 lawn_load"]
    return lines
