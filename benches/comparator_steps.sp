comparator steps: the comparator alone through 200 decisions at random overdrives
* overdrives drawn by benches/comparator_steps.py with numpy.random.default_rng(1)

vdd vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 pwl(0 0 1u {vdd})

* inp steps in each reset, inm holds 0.4 V, both through 2 kohm onto 3 pf
vinp inp_src 0 pwl(0 0.4 0.300u 0.400000 0.320u 0.396294 2.300u 0.396294 2.320u 0.445232 4.300u 0.445232 4.320u 0.399545
+ 6.300u 0.399545 6.320u 0.355234 8.300u 0.355234 8.320u 0.401184 10.300u 0.401184 10.320u 0.402237 12.300u 0.402237 12.320u 0.422457
+ 14.300u 0.422457 14.320u 0.402064 16.300u 0.402064 16.320u 0.395403 18.300u 0.395403 18.320u 0.400234 20.300u 0.400234 20.320u 0.385291
+ 22.300u 0.385291 22.320u 0.404306 24.300u 0.404306 24.320u 0.398688 26.300u 0.398688 26.320u 0.417950 28.300u 0.417950 28.320u 0.398873
+ 30.300u 0.398873 30.320u 0.397343 32.300u 0.397343 32.320u 0.399570 34.300u 0.399570 34.320u 0.401993 36.300u 0.401993 36.320u 0.400638
+ 38.300u 0.400638 38.320u 0.399107 40.300u 0.399107 40.320u 0.414447 42.300u 0.414447 42.320u 0.399010 44.300u 0.399010 44.320u 0.403184
+ 46.300u 0.403184 46.320u 0.453757 48.300u 0.453757 48.320u 0.351786 50.300u 0.351786 50.320u 0.412486 52.300u 0.412486 52.320u 0.404382
+ 54.300u 0.404382 54.320u 0.400970 56.300u 0.400970 56.320u 0.399500 58.300u 0.399500 58.320u 0.450542 60.300u 0.450542 60.320u 0.403797
+ 62.300u 0.403797 62.320u 0.400387 64.300u 0.400387 64.320u 0.407006 66.300u 0.407006 66.320u 0.383213 68.300u 0.383213 68.320u 0.406600
+ 70.300u 0.406600 70.320u 0.362564 72.300u 0.362564 72.320u 0.399749 74.300u 0.399749 74.320u 0.404078 76.300u 0.404078 76.320u 0.397253
+ 78.300u 0.397253 78.320u 0.400285 80.300u 0.400285 80.320u 0.407757 82.300u 0.407757 82.320u 0.374112 84.300u 0.374112 84.320u 0.394114
+ 86.300u 0.394114 86.320u 0.400882 88.300u 0.400882 88.320u 0.424072 90.300u 0.424072 90.320u 0.396343 92.300u 0.396343 92.320u 0.403686
+ 94.300u 0.403686 94.320u 0.414668 96.300u 0.414668 96.320u 0.400465 98.300u 0.400465 98.320u 0.378554 100.300u 0.378554 100.320u 0.409854
+ 102.300u 0.409854 102.320u 0.417814 104.300u 0.417814 104.320u 0.400597 106.300u 0.400597 106.320u 0.380565 108.300u 0.380565 108.320u 0.399404
+ 110.300u 0.399404 110.320u 0.399682 112.300u 0.399682 112.320u 0.373726 114.300u 0.373726 114.320u 0.372802 116.300u 0.372802 116.320u 0.370330
+ 118.300u 0.370330 118.320u 0.397049 120.300u 0.397049 120.320u 0.400955 122.300u 0.400955 122.320u 0.399792 124.300u 0.399792 124.320u 0.407954
+ 126.300u 0.407954 126.320u 0.412143 128.300u 0.412143 128.320u 0.376513 130.300u 0.376513 130.320u 0.399002 132.300u 0.399002 132.320u 0.400683
+ 134.300u 0.400683 134.320u 0.407669 136.300u 0.407669 136.320u 0.380264 138.300u 0.380264 138.320u 0.448771 140.300u 0.448771 140.320u 0.399528
+ 142.300u 0.399528 142.320u 0.403130 144.300u 0.403130 144.320u 0.367088 146.300u 0.367088 146.320u 0.402229 148.300u 0.402229 148.320u 0.405772
+ 150.300u 0.405772 150.320u 0.400230 152.300u 0.400230 152.320u 0.390683 154.300u 0.390683 154.320u 0.437820 156.300u 0.437820 156.320u 0.422345
+ 158.300u 0.422345 158.320u 0.368770 160.300u 0.368770 160.320u 0.391354 162.300u 0.391354 162.320u 0.399188 164.300u 0.399188 164.320u 0.416023
+ 166.300u 0.416023 166.320u 0.399331 168.300u 0.399331 168.320u 0.377081 170.300u 0.377081 170.320u 0.399714 172.300u 0.399714 172.320u 0.422175
+ 174.300u 0.422175 174.320u 0.400511 176.300u 0.400511 176.320u 0.398301 178.300u 0.398301 178.320u 0.398782 180.300u 0.398782 180.320u 0.410317
+ 182.300u 0.410317 182.320u 0.399446 184.300u 0.399446 184.320u 0.401917 186.300u 0.401917 186.320u 0.399793 188.300u 0.399793 188.320u 0.400894
+ 190.300u 0.400894 190.320u 0.397790 192.300u 0.397790 192.320u 0.400366 194.300u 0.400366 194.320u 0.407404 196.300u 0.407404 196.320u 0.401751
+ 198.300u 0.401751 198.320u 0.412522 200.300u 0.412522 200.320u 0.391668 202.300u 0.391668 202.320u 0.402340 204.300u 0.402340 204.320u 0.371849
+ 206.300u 0.371849 206.320u 0.392640 208.300u 0.392640 208.320u 0.379668 210.300u 0.379668 210.320u 0.398595 212.300u 0.398595 212.320u 0.404444
+ 214.300u 0.404444 214.320u 0.400613 216.300u 0.400613 216.320u 0.341306 218.300u 0.341306 218.320u 0.399199 220.300u 0.399199 220.320u 0.399134
+ 222.300u 0.399134 222.320u 0.399696 224.300u 0.399696 224.320u 0.399130 226.300u 0.399130 226.320u 0.384462 228.300u 0.384462 228.320u 0.389290
+ 230.300u 0.389290 230.320u 0.399583 232.300u 0.399583 232.320u 0.398290 234.300u 0.398290 234.320u 0.397794 236.300u 0.397794 236.320u 0.391123
+ 238.300u 0.391123 238.320u 0.397306 240.300u 0.397306 240.320u 0.394326 242.300u 0.394326 242.320u 0.375955 244.300u 0.375955 244.320u 0.412606
+ 246.300u 0.412606 246.320u 0.401604 248.300u 0.401604 248.320u 0.397419 250.300u 0.397419 250.320u 0.398371 252.300u 0.398371 252.320u 0.400374
+ 254.300u 0.400374 254.320u 0.399362 256.300u 0.399362 256.320u 0.401009 258.300u 0.401009 258.320u 0.401200 260.300u 0.401200 260.320u 0.401193
+ 262.300u 0.401193 262.320u 0.394635 264.300u 0.394635 264.320u 0.348947 266.300u 0.348947 266.320u 0.383405 268.300u 0.383405 268.320u 0.418229
+ 270.300u 0.418229 270.320u 0.415200 272.300u 0.415200 272.320u 0.406023 274.300u 0.406023 274.320u 0.437520 276.300u 0.437520 276.320u 0.410217
+ 278.300u 0.410217 278.320u 0.396529 280.300u 0.396529 280.320u 0.400310 282.300u 0.400310 282.320u 0.396757 284.300u 0.396757 284.320u 0.399327
+ 286.300u 0.399327 286.320u 0.399574 288.300u 0.399574 288.320u 0.396414 290.300u 0.396414 290.320u 0.382389 292.300u 0.382389 292.320u 0.398924
+ 294.300u 0.398924 294.320u 0.416046 296.300u 0.416046 296.320u 0.395991 298.300u 0.395991 298.320u 0.399532 300.300u 0.399532 300.320u 0.449133
+ 302.300u 0.449133 302.320u 0.398023 304.300u 0.398023 304.320u 0.401077 306.300u 0.401077 306.320u 0.425070 308.300u 0.425070 308.320u 0.399593
+ 310.300u 0.399593 310.320u 0.413129 312.300u 0.413129 312.320u 0.400584 314.300u 0.400584 314.320u 0.398124 316.300u 0.398124 316.320u 0.399249
+ 318.300u 0.399249 318.320u 0.375742 320.300u 0.375742 320.320u 0.401851 322.300u 0.401851 322.320u 0.348065 324.300u 0.348065 324.320u 0.407077
+ 326.300u 0.407077 326.320u 0.389548 328.300u 0.389548 328.320u 0.403917 330.300u 0.403917 330.320u 0.401165 332.300u 0.401165 332.320u 0.401909
+ 334.300u 0.401909 334.320u 0.442839 336.300u 0.442839 336.320u 0.399370 338.300u 0.399370 338.320u 0.343899 340.300u 0.343899 340.320u 0.415116
+ 342.300u 0.415116 342.320u 0.401557 344.300u 0.401557 344.320u 0.407765 346.300u 0.407765 346.320u 0.401757 348.300u 0.401757 348.320u 0.398238
+ 350.300u 0.398238 350.320u 0.403540 352.300u 0.403540 352.320u 0.399780 354.300u 0.399780 354.320u 0.403339 356.300u 0.403339 356.320u 0.451027
+ 358.300u 0.451027 358.320u 0.401019 360.300u 0.401019 360.320u 0.414271 362.300u 0.414271 362.320u 0.397500 364.300u 0.397500 364.320u 0.400660
+ 366.300u 0.400660 366.320u 0.365100 368.300u 0.365100 368.320u 0.399780 370.300u 0.399780 370.320u 0.398871 372.300u 0.398871 372.320u 0.340332
+ 374.300u 0.340332 374.320u 0.400892 376.300u 0.400892 376.320u 0.374636 378.300u 0.374636 378.320u 0.406330 380.300u 0.406330 380.320u 0.419846
+ 382.300u 0.419846 382.320u 0.407285 384.300u 0.407285 384.320u 0.398417 386.300u 0.398417 386.320u 0.384668 388.300u 0.384668 388.320u 0.400233
+ 390.300u 0.400233 390.320u 0.402558 392.300u 0.402558 392.320u 0.398332 394.300u 0.398332 394.320u 0.396961 396.300u 0.396961 396.320u 0.400414
+ 398.300u 0.400414 398.320u 0.399288)
rinp inp_src inp 2k
cinp inp 0 3p
vinm inm_src 0 0.4
rinm inm_src inm 2k
cinm inm 0 3p

* clock as in the macro: 500 khz, high for 1 us, through a kit buffer
vclock clock_source 0 pulse(0 {vdd} 2u 5n 5n 995n 2u)
xclock clk clock_source vdig 0 sg13g2_buf_1
xcomparator clk inp inm out vdd 0 comparator
xout comp out vdd 0 sg13g2_buf_1
ccomp comp 0 5f

.save v(comp) v(clk)

.control
* the step setting of convert
tran 10n 402u 0 20n
let stop_time = time[length(time) - 1]
let stop_us = stop_time * 1e6
echo "stop_us = $&stop_us"
if stop_time lt 401.99u
  echo "comparator_steps: the transient stopped at $&stop_us us"
  quit 1
end
.endc
.end
