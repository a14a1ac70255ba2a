PIXELS = 16
FIRST_PIXEL = 1
LAST_PIXEL = FIRST_PIXEL + PIXELS - 1

VB_FIRST_V = 0.250  # ladder end at the first pixel
VB_LAST_V = 0.475  # ladder end at the last pixel
PITCH_V = (VB_LAST_V - VB_FIRST_V) / (LAST_PIXEL - FIRST_PIXEL)  # 15 mV

CENTRE_PX = (FIRST_PIXEL + LAST_PIXEL) / 2  # 8.5, where uniform light lands
