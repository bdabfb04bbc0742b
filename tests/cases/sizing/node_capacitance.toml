# test case in the form of the node capacitance file, without its generator's first line, which the tests put ahead
# of it; the stages differ so that a value read from the wrong stage shows
[stage1]
ground_ff = 31.5
coupling_ff = 1.25
outp_ground_ff = 30.9
outn_ground_ff = 31.5

[stage2]
ground_ff = 28.0
coupling_ff = 2.0
outp_ground_ff = 28.0
outn_ground_ff = 27.6

[stage3]
ground_ff = 26.0
coupling_ff = 2.5
outp_ground_ff = 25.8
outn_ground_ff = 26.0

[stage4]
ground_ff = 27.0
coupling_ff = 3.0
outp_ground_ff = 27.0
outn_ground_ff = 26.7

[stage5]
ground_ff = 22
coupling_ff = 0
outp_ground_ff = 21.6
outn_ground_ff = 22.0
