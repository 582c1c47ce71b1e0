* calibration switches open, comparator idle, code 0
rcal cal 0 1k
rhold hold 0 1k
rstrobe strobe 0 1k
rp0 trimp0 0 1k
rp1 trimp1 0 1k
rp2 trimp2 0 1k
rp3 trimp3 0 1k
rp4 trimp4 0 1k
rp5 trimp5 0 1k
rp6 trimp6 0 1k
rp7 trimp7 0 1k
rn0 trimn0 0 1k
rn1 trimn1 0 1k
rn2 trimn2 0 1k
rn3 trimn3 0 1k
rn4 trimn4 0 1k
rn5 trimn5 0 1k
rn6 trimn6 0 1k
rn7 trimn7 0 1k
