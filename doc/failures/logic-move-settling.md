# Logic: a short move locked before the loop had settled

To find lock time, MOVE was shortened from 150 to 50 cycles. near_integer_18 then missed its check of the output at the requested word when lock is asserted: 899.977029 MHz against 900.000048 MHz, 25.6 ppm low (`python3 -m benches.logic --case near_integer_18`, 2026-12-21). The move is a step of 6.25 MHz, and the loop's zero near 175 kHz leaves a slow tail, so 50 cycles plus the 256 of the lock window are not enough to settle to a few ppm. In the control reference around this branch's model parameters, the error 200 cycles before lock at 18 + 2^-20 was 25.5, 44.0 and 6.5 ppm at tt, ss_hot and ff_cold with 50 cycles, 6.1, 16.6 and 0.3 with 100, 3.5, 11.3 and 0.1 with 120, and 1.5, 6.3 and 0.0 with 150.

MOVE is now 120 cycles, which keeps the output within the specification's 20 ppm when lock is asserted at every corner, with 8.7 ppm of room at ss_hot, and saves 0.6 us against 150. near_integer_18 reads 3.5 ppm at lock.
