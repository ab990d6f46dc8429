magic
# Written by tests/cases/roundtrip/make_cases.py from gbhv__inv_1.gds. Do not edit.
tech sky130A
magscale 1 2
timestamp 775373056
<< checkpaint >>
rect -1298 -1308 1586 2134
<< nwell >>
rect -38 325 326 874
<< pwell >>
rect 0 0 288 325
<< mvnmos >>
rect 94 107 194 257
<< mvpmos >>
rect 94 391 194 691
<< mvndiff >>
rect 41 233 94 257
rect 41 199 49 233
rect 83 199 94 233
rect 41 165 94 199
rect 41 131 49 165
rect 83 131 94 165
rect 41 107 94 131
rect 194 233 247 257
rect 194 199 205 233
rect 239 199 247 233
rect 194 165 247 199
rect 194 131 205 165
rect 239 131 247 165
rect 194 107 247 131
<< mvpdiff >>
rect 41 660 94 691
rect 41 626 49 660
rect 83 626 94 660
rect 41 592 94 626
rect 41 558 49 592
rect 83 558 94 592
rect 41 524 94 558
rect 41 490 49 524
rect 83 490 94 524
rect 41 456 94 490
rect 41 422 49 456
rect 83 422 94 456
rect 41 391 94 422
rect 194 660 247 691
rect 194 626 205 660
rect 239 626 247 660
rect 194 592 247 626
rect 194 558 205 592
rect 239 558 247 592
rect 194 524 247 558
rect 194 490 205 524
rect 239 490 247 524
rect 194 456 247 490
rect 194 422 205 456
rect 239 422 247 456
rect 194 391 247 422
<< mvndiffc >>
rect 49 199 83 233
rect 49 131 83 165
rect 205 199 239 233
rect 205 131 239 165
<< mvpdiffc >>
rect 49 626 83 660
rect 49 558 83 592
rect 49 490 83 524
rect 49 422 83 456
rect 205 626 239 660
rect 205 558 239 592
rect 205 490 239 524
rect 205 422 239 456
<< poly >>
rect 94 691 194 717
rect 94 344 194 391
rect 94 310 110 344
rect 144 310 194 344
rect 94 257 194 310
rect 94 81 194 107
<< polycont >>
rect 110 310 144 344
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 49 660 83 797
rect 49 592 83 626
rect 49 524 83 558
rect 49 456 83 490
rect 49 406 83 422
rect 205 660 257 676
rect 239 626 257 660
rect 205 592 257 626
rect 239 558 257 592
rect 205 524 257 558
rect 239 490 257 524
rect 205 456 257 490
rect 239 422 257 456
rect 31 344 161 350
rect 31 310 110 344
rect 144 310 161 344
rect 49 233 83 249
rect 49 165 83 199
rect 49 17 83 131
rect 205 233 257 422
rect 239 199 257 233
rect 205 165 257 199
rect 239 131 257 165
rect 205 115 257 131
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
<< metal1 >>
rect 0 831 288 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 0 766 288 797
rect 0 17 288 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -48 288 -17
<< labels >>
rlabel locali s 31 310 161 350 4 A
port 0 nsew
rlabel locali s 205 115 257 676 4 Y
port 1 nsew
rlabel metal1 s 0 -48 288 48 4 VGND
port 2 nsew
rlabel pwell s 0 0 288 325 4 VNB
port 3 nsew
rlabel nwell s 0 325 288 814 4 VPB
port 4 nsew
rlabel metal1 s 0 766 288 862 4 VPWR
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 288 814
<< end >>
