.model sawlume_fit sawlume_ccii vos=-0.004 rx10=26.6 rx500=6.2 iy=-1.9e-08 gain=0.9998 ioff=3.8e-09 rz10=108000000 rz500=55400000 fn10=14150000 q10=0.4 fn500=37700000 q500=0.6 idd=0.000242 rbias=37500
