noise summary of a current-driven divider, source of noise_divider.txt
iin 0 a dc 0 ac 1
r1 a 0 10k
r2 a b 20k
r3 b 0 1k noisy=0
.control
noise v(b) iin lin 1 150k 150k 1
setplot noise1
print all > noise_divider.txt
.endc
.end
