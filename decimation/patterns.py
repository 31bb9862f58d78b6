import numpy as np

from decimation.design import CLOCK_HZ


# the ideal second-order loop of the modulator, a1 = b1 = 0.2, a2 = 0.25, b2 = 0.1
def modulator(inputs):
    first = second = 0.0
    bits = np.zeros(len(inputs), dtype=int)
    for index, value in enumerate(inputs):
        feedback = 1.0 if second >= 0 else -1.0
        bits[index] = feedback > 0
        first, second = first + 0.2 * (value - feedback), second + 0.25 * first - 0.1 * feedback
    return bits


def tone(clocks, amplitude, frequency_hz):
    return modulator(amplitude * np.sin(2 * np.pi * frequency_hz * np.arange(clocks) / CLOCK_HZ))


def step(clocks, change, before, after):
    return modulator(np.where(np.arange(clocks) < change, before, after))


# the response of a word to each of the bits before it, newest first, at the full clock rate
def word_response(taps, cic_order, cic_ratio, scale):
    response = np.ones(1)
    for _ in range(cic_order):
        response = np.convolve(response, np.ones(cic_ratio))
    response /= cic_ratio ** cic_order
    spacing = cic_ratio
    for stage in taps:
        spread = np.zeros((len(stage) - 1) * spacing + 1)
        spread[::spacing] = stage / scale
        response = np.convolve(response, spread)
        spacing *= 2
    return response


# Bits that follow the sign of the word's response drive that word to the filter's L1 norm, the
# largest that any bitstream can give. The word whose newest bit is the last one takes it.
def worst_case(taps, cic_order, cic_ratio, scale, newest, polarity=1):
    response = word_response(taps, cic_order, cic_ratio, scale)
    clocks = newest + 1
    bits = np.zeros(clocks, dtype=int)
    signs = (polarity * response >= 0).astype(int)
    bits[clocks - len(signs):] = signs[::-1]
    return bits
