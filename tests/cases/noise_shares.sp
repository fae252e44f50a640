two resistors in series behind a noiseless 50 ohm source
* at 290 k, r1 adds 50/50 = 1.0 and r2 25/50 = 0.5 to f - 1, 1.5 in all
.temp 16.85
vsrc src 0 dc 0 ac 1
rs src a 50 noisy=0
r1 a b 50
r2 b rfout 25
rload rfout 0 1g noisy=0
.control
noise v(rfout) vsrc lin 1 2.44g 2.44g 1
setplot noise1
write shares.raw
write shares_r1_only.raw frequency inoise_spectrum onoise_spectrum onoise_r1
set filetype=ascii
write shares_ascii.raw
set filetype=binary
set sqrnoise
noise v(rfout) vsrc lin 1 2.44g 2.44g 1
setplot noise3
write shares_squared.raw
.endc
.end
