chopped offset that steps, known answer
* PHI rises at 0.25 us and every microsecond after. OUT - REF is 64 uV, 8 uV at gain 8, until
* 10 us and 640 uV, 80 uV at the input, after it.
vphi phi 0 pulse(0 1.8 0.25u 1n 1n 0.499u 1u)
vref ref 0 0.6
vout out ref pwl(0 64u 10u 64u 10.001u 640u 16u 640u)
.control
tran 10n 16u
write offset_step.raw v(phi) v(out) v(ref)
.endc
.end
