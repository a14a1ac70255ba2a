# Window register

The window register shuts every pixel outside a window that the microcontroller writes over a
serial port. It holds the window's first and last pixel and an on bit, and drives the sixteen
TIA enables (en1 to en16) from flip-flops. A pixel is enabled when the window is off, or when it
lies within first to last inclusive. Pixel k has code k - 1, so pixel 1 is code 0 and pixel 16
is code 15.

## Ports

| Port | Direction | Function |
|---|---|---|
| sclk | in | serial clock, up to 20 MHz |
| rst_n | in | asynchronous reset, active low |
| cs_n | in | frame select, active low |
| sdi | in | serial data, taken on the rising edge of sclk |
| sdo | out | read-back, changes on the falling edge of sclk, low while cs_n is high |
| en[16:1] | out | pixel enables, bit k for pixel k |

## Frame

The port works in mode 0. A frame starts when cs_n falls and is sent most significant bit
first. The ninth rising edge of sclk applies it, so a frame cut short by cs_n changes nothing.
Bits after the ninth are ignored on sdi, so a microcontroller can send two bytes with the frame
in the first nine bits.

| Bit | sdi | sdo |
|---|---|---|
| 1 to 4 | first pixel code | first pixel code of the applied window |
| 5 to 8 | last pixel code | last pixel code of the applied window |
| 9 | on, and the frame is applied | on bit of the applied window |
| 10 | ignored | refused flag |
| 11 and later | ignored | 0 |

sdo shows the state before the current frame, so each frame reads back what the previous one
left. A frame whose first code is above its last code is refused whatever its on bit. The window
then stays as it was and the refused flag is set. The next frame that reaches its ninth bit
clears or sets the flag again, and the flag can only be read by a frame of ten bits or more.

Reset turns the window off with first code 0, last code 15 and the flag clear, so every pixel is
enabled and the channel behaves as it does without the window.

## Verification

| Check | Command | Figures |
|---|---|---|
| testbench against a model of the decode | `rtl/run_tb.sh` | failures, unknowns_after_reset |
| stock flow, sky130hd, sclk at 20 MHz | `flow/window/run.sh` | setup and hold slack at the slow and fast corners, drc_violations |
| whole channel with the register in the run | `signoff sim signoff/icentra.toml window_rejection` | worst_shift_px, settle_us |

The testbench sends every first and last pair with the window on, in frames of nine, ten and
sixteen bits, every pair with it off, cut frames of 0 to 8 bits, refused frames, 1000 random
frames of 0 to 16 bits and resets inside and after frames. Idle inputs are unknown, so any
unknown that leaks from them reaches the outputs and is counted.

The flow times the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries with 5 %
early and late derates. The SDC takes sdi, cs_n and rst_n 2 to 10 ns after the falling edge of
sclk and gives sdo 10 ns of setup before the rising edge. The enables are not timed, because
they drive the TIAs and no clock samples them.
