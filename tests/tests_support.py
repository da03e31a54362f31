import numpy as np


def second_order_codes(signal):
    first, second, codes = 0.0, 0.0, []
    for value in signal:
        level = int(np.clip(np.round((second * 7 + 7) / 2), 0, 7))
        feedback = (2 * level - 7) / 7
        first += value - feedback
        second += first - feedback
        codes.append(level)
    return np.array(codes)
