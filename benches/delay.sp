* strobe and deskew delay lines, every code in one transient
.include hier/strobe_delay.spice
.include hier/deskew_delay.spice

Vdd vdd 0 {vdd}
Vstrobe vstrobe 0 {vdd}
Vdeskew vdeskew 0 {vdd}
Vss vss 0 0

* strobe source, 100 ohm and 50 ps edges into a receiver-sized inverter pair
Vp srcp 0 PULSE(0 {vdd} 0.3n 50p 50p 450p 1.0n)
Vn srcn 0 PULSE({vdd} 0 0.3n 50p 50p 450p 1.0n)
Rp srcp drvp 100
Rn srcn drvn 100
XMN1 in_t drvn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP1 in_t drvn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMN2 in_c drvp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP2 in_c drvp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
* deskew input, a third rail on the same source
XMN3 dq_clk drvn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP3 dq_clk drvn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
Cw1 in_t 0 5f ; wire estimate
Cw2 in_c 0 5f ; wire estimate
Cw3 dq_clk 0 5f ; wire estimate

* strobe code, Gray coarse and thermometer fine, one step a cycle
Vsg0 sg0_src 0 PWL(0 0 11.000n 0 11.050n {vdd} 27.000n {vdd} 27.050n 0 43.000n 0 43.050n {vdd} 59.000n {vdd} 59.050n 0 75.000n 0 75.050n {vdd} 91.000n {vdd} 91.050n 0 107.000n 0 107.050n {vdd} 123.000n {vdd} 123.050n 0 139.000n 0 139.050n {vdd} 155.000n {vdd} 155.050n 0 171.000n 0 171.050n {vdd} 187.000n {vdd} 187.050n 0 203.000n 0 203.050n {vdd} 219.000n {vdd} 219.050n 0 235.000n 0 235.050n {vdd} 251.000n {vdd} 251.050n 0)
Rsg0 sg0_src sg0 1k
Vsg1 sg1_src 0 PWL(0 0 19.000n 0 19.050n {vdd} 51.000n {vdd} 51.050n 0 83.000n 0 83.050n {vdd} 115.000n {vdd} 115.050n 0 147.000n 0 147.050n {vdd} 179.000n {vdd} 179.050n 0 211.000n 0 211.050n {vdd} 243.000n {vdd} 243.050n 0)
Rsg1 sg1_src sg1 1k
Vsg2 sg2_src 0 PWL(0 0 35.000n 0 35.050n {vdd} 99.000n {vdd} 99.050n 0 163.000n 0 163.050n {vdd} 227.000n {vdd} 227.050n 0)
Rsg2 sg2_src sg2 1k
Vsg3 sg3_src 0 PWL(0 0 67.000n 0 67.050n {vdd} 195.000n {vdd} 195.050n 0)
Rsg3 sg3_src sg3 1k
Vsg4 sg4_src 0 PWL(0 0 131.000n 0 131.050n {vdd})
Rsg4 sg4_src sg4 1k
Vsf1 sf1_src 0 PWL(0 0 4.000n 0 4.050n {vdd} 11.000n {vdd} 11.050n 0 12.000n 0 12.050n {vdd} 19.000n {vdd} 19.050n 0 20.000n 0 20.050n {vdd} 27.000n {vdd} 27.050n 0 28.000n 0 28.050n {vdd} 35.000n {vdd} 35.050n 0 36.000n 0 36.050n {vdd} 43.000n {vdd} 43.050n 0 44.000n 0 44.050n {vdd} 51.000n {vdd} 51.050n 0 52.000n 0 52.050n {vdd} 59.000n {vdd} 59.050n 0 60.000n 0 60.050n {vdd} 67.000n {vdd} 67.050n 0 68.000n 0 68.050n {vdd} 75.000n {vdd} 75.050n 0 76.000n 0 76.050n {vdd} 83.000n {vdd} 83.050n 0 84.000n 0 84.050n {vdd} 91.000n {vdd} 91.050n 0 92.000n 0 92.050n {vdd} 99.000n {vdd} 99.050n 0 100.000n 0 100.050n {vdd} 107.000n {vdd} 107.050n 0 108.000n 0 108.050n {vdd} 115.000n {vdd} 115.050n 0 116.000n 0 116.050n {vdd} 123.000n {vdd} 123.050n 0 124.000n 0 124.050n {vdd} 131.000n {vdd} 131.050n 0 132.000n 0 132.050n {vdd} 139.000n {vdd} 139.050n 0 140.000n 0 140.050n {vdd} 147.000n {vdd} 147.050n 0 148.000n 0 148.050n {vdd} 155.000n {vdd} 155.050n 0 156.000n 0 156.050n {vdd} 163.000n {vdd} 163.050n 0 164.000n 0 164.050n {vdd} 171.000n {vdd} 171.050n 0 172.000n 0 172.050n {vdd} 179.000n {vdd} 179.050n 0 180.000n 0 180.050n {vdd} 187.000n {vdd} 187.050n 0 188.000n 0 188.050n {vdd} 195.000n {vdd} 195.050n 0 196.000n 0 196.050n {vdd} 203.000n {vdd} 203.050n 0 204.000n 0 204.050n {vdd} 211.000n {vdd} 211.050n 0 212.000n 0 212.050n {vdd} 219.000n {vdd} 219.050n 0 220.000n 0 220.050n {vdd} 227.000n {vdd} 227.050n 0 228.000n 0 228.050n {vdd} 235.000n {vdd} 235.050n 0 236.000n 0 236.050n {vdd} 243.000n {vdd} 243.050n 0 244.000n 0 244.050n {vdd} 251.000n {vdd} 251.050n 0 252.000n 0 252.050n {vdd})
Rsf1 sf1_src sf1 1k
Vsf2 sf2_src 0 PWL(0 0 5.000n 0 5.050n {vdd} 11.000n {vdd} 11.050n 0 13.000n 0 13.050n {vdd} 19.000n {vdd} 19.050n 0 21.000n 0 21.050n {vdd} 27.000n {vdd} 27.050n 0 29.000n 0 29.050n {vdd} 35.000n {vdd} 35.050n 0 37.000n 0 37.050n {vdd} 43.000n {vdd} 43.050n 0 45.000n 0 45.050n {vdd} 51.000n {vdd} 51.050n 0 53.000n 0 53.050n {vdd} 59.000n {vdd} 59.050n 0 61.000n 0 61.050n {vdd} 67.000n {vdd} 67.050n 0 69.000n 0 69.050n {vdd} 75.000n {vdd} 75.050n 0 77.000n 0 77.050n {vdd} 83.000n {vdd} 83.050n 0 85.000n 0 85.050n {vdd} 91.000n {vdd} 91.050n 0 93.000n 0 93.050n {vdd} 99.000n {vdd} 99.050n 0 101.000n 0 101.050n {vdd} 107.000n {vdd} 107.050n 0 109.000n 0 109.050n {vdd} 115.000n {vdd} 115.050n 0 117.000n 0 117.050n {vdd} 123.000n {vdd} 123.050n 0 125.000n 0 125.050n {vdd} 131.000n {vdd} 131.050n 0 133.000n 0 133.050n {vdd} 139.000n {vdd} 139.050n 0 141.000n 0 141.050n {vdd} 147.000n {vdd} 147.050n 0 149.000n 0 149.050n {vdd} 155.000n {vdd} 155.050n 0 157.000n 0 157.050n {vdd} 163.000n {vdd} 163.050n 0 165.000n 0 165.050n {vdd} 171.000n {vdd} 171.050n 0 173.000n 0 173.050n {vdd} 179.000n {vdd} 179.050n 0 181.000n 0 181.050n {vdd} 187.000n {vdd} 187.050n 0 189.000n 0 189.050n {vdd} 195.000n {vdd} 195.050n 0 197.000n 0 197.050n {vdd} 203.000n {vdd} 203.050n 0 205.000n 0 205.050n {vdd} 211.000n {vdd} 211.050n 0 213.000n 0 213.050n {vdd} 219.000n {vdd} 219.050n 0 221.000n 0 221.050n {vdd} 227.000n {vdd} 227.050n 0 229.000n 0 229.050n {vdd} 235.000n {vdd} 235.050n 0 237.000n 0 237.050n {vdd} 243.000n {vdd} 243.050n 0 245.000n 0 245.050n {vdd} 251.000n {vdd} 251.050n 0 253.000n 0 253.050n {vdd})
Rsf2 sf2_src sf2 1k
Vsf3 sf3_src 0 PWL(0 0 6.000n 0 6.050n {vdd} 11.000n {vdd} 11.050n 0 14.000n 0 14.050n {vdd} 19.000n {vdd} 19.050n 0 22.000n 0 22.050n {vdd} 27.000n {vdd} 27.050n 0 30.000n 0 30.050n {vdd} 35.000n {vdd} 35.050n 0 38.000n 0 38.050n {vdd} 43.000n {vdd} 43.050n 0 46.000n 0 46.050n {vdd} 51.000n {vdd} 51.050n 0 54.000n 0 54.050n {vdd} 59.000n {vdd} 59.050n 0 62.000n 0 62.050n {vdd} 67.000n {vdd} 67.050n 0 70.000n 0 70.050n {vdd} 75.000n {vdd} 75.050n 0 78.000n 0 78.050n {vdd} 83.000n {vdd} 83.050n 0 86.000n 0 86.050n {vdd} 91.000n {vdd} 91.050n 0 94.000n 0 94.050n {vdd} 99.000n {vdd} 99.050n 0 102.000n 0 102.050n {vdd} 107.000n {vdd} 107.050n 0 110.000n 0 110.050n {vdd} 115.000n {vdd} 115.050n 0 118.000n 0 118.050n {vdd} 123.000n {vdd} 123.050n 0 126.000n 0 126.050n {vdd} 131.000n {vdd} 131.050n 0 134.000n 0 134.050n {vdd} 139.000n {vdd} 139.050n 0 142.000n 0 142.050n {vdd} 147.000n {vdd} 147.050n 0 150.000n 0 150.050n {vdd} 155.000n {vdd} 155.050n 0 158.000n 0 158.050n {vdd} 163.000n {vdd} 163.050n 0 166.000n 0 166.050n {vdd} 171.000n {vdd} 171.050n 0 174.000n 0 174.050n {vdd} 179.000n {vdd} 179.050n 0 182.000n 0 182.050n {vdd} 187.000n {vdd} 187.050n 0 190.000n 0 190.050n {vdd} 195.000n {vdd} 195.050n 0 198.000n 0 198.050n {vdd} 203.000n {vdd} 203.050n 0 206.000n 0 206.050n {vdd} 211.000n {vdd} 211.050n 0 214.000n 0 214.050n {vdd} 219.000n {vdd} 219.050n 0 222.000n 0 222.050n {vdd} 227.000n {vdd} 227.050n 0 230.000n 0 230.050n {vdd} 235.000n {vdd} 235.050n 0 238.000n 0 238.050n {vdd} 243.000n {vdd} 243.050n 0 246.000n 0 246.050n {vdd} 251.000n {vdd} 251.050n 0 254.000n 0 254.050n {vdd})
Rsf3 sf3_src sf3 1k
Vsf4 sf4_src 0 PWL(0 0 7.000n 0 7.050n {vdd} 11.000n {vdd} 11.050n 0 15.000n 0 15.050n {vdd} 19.000n {vdd} 19.050n 0 23.000n 0 23.050n {vdd} 27.000n {vdd} 27.050n 0 31.000n 0 31.050n {vdd} 35.000n {vdd} 35.050n 0 39.000n 0 39.050n {vdd} 43.000n {vdd} 43.050n 0 47.000n 0 47.050n {vdd} 51.000n {vdd} 51.050n 0 55.000n 0 55.050n {vdd} 59.000n {vdd} 59.050n 0 63.000n 0 63.050n {vdd} 67.000n {vdd} 67.050n 0 71.000n 0 71.050n {vdd} 75.000n {vdd} 75.050n 0 79.000n 0 79.050n {vdd} 83.000n {vdd} 83.050n 0 87.000n 0 87.050n {vdd} 91.000n {vdd} 91.050n 0 95.000n 0 95.050n {vdd} 99.000n {vdd} 99.050n 0 103.000n 0 103.050n {vdd} 107.000n {vdd} 107.050n 0 111.000n 0 111.050n {vdd} 115.000n {vdd} 115.050n 0 119.000n 0 119.050n {vdd} 123.000n {vdd} 123.050n 0 127.000n 0 127.050n {vdd} 131.000n {vdd} 131.050n 0 135.000n 0 135.050n {vdd} 139.000n {vdd} 139.050n 0 143.000n 0 143.050n {vdd} 147.000n {vdd} 147.050n 0 151.000n 0 151.050n {vdd} 155.000n {vdd} 155.050n 0 159.000n 0 159.050n {vdd} 163.000n {vdd} 163.050n 0 167.000n 0 167.050n {vdd} 171.000n {vdd} 171.050n 0 175.000n 0 175.050n {vdd} 179.000n {vdd} 179.050n 0 183.000n 0 183.050n {vdd} 187.000n {vdd} 187.050n 0 191.000n 0 191.050n {vdd} 195.000n {vdd} 195.050n 0 199.000n 0 199.050n {vdd} 203.000n {vdd} 203.050n 0 207.000n 0 207.050n {vdd} 211.000n {vdd} 211.050n 0 215.000n 0 215.050n {vdd} 219.000n {vdd} 219.050n 0 223.000n 0 223.050n {vdd} 227.000n {vdd} 227.050n 0 231.000n 0 231.050n {vdd} 235.000n {vdd} 235.050n 0 239.000n 0 239.050n {vdd} 243.000n {vdd} 243.050n 0 247.000n 0 247.050n {vdd} 251.000n {vdd} 251.050n 0 255.000n 0 255.050n {vdd})
Rsf4 sf4_src sf4 1k
Vsf5 sf5_src 0 PWL(0 0 8.000n 0 8.050n {vdd} 11.000n {vdd} 11.050n 0 16.000n 0 16.050n {vdd} 19.000n {vdd} 19.050n 0 24.000n 0 24.050n {vdd} 27.000n {vdd} 27.050n 0 32.000n 0 32.050n {vdd} 35.000n {vdd} 35.050n 0 40.000n 0 40.050n {vdd} 43.000n {vdd} 43.050n 0 48.000n 0 48.050n {vdd} 51.000n {vdd} 51.050n 0 56.000n 0 56.050n {vdd} 59.000n {vdd} 59.050n 0 64.000n 0 64.050n {vdd} 67.000n {vdd} 67.050n 0 72.000n 0 72.050n {vdd} 75.000n {vdd} 75.050n 0 80.000n 0 80.050n {vdd} 83.000n {vdd} 83.050n 0 88.000n 0 88.050n {vdd} 91.000n {vdd} 91.050n 0 96.000n 0 96.050n {vdd} 99.000n {vdd} 99.050n 0 104.000n 0 104.050n {vdd} 107.000n {vdd} 107.050n 0 112.000n 0 112.050n {vdd} 115.000n {vdd} 115.050n 0 120.000n 0 120.050n {vdd} 123.000n {vdd} 123.050n 0 128.000n 0 128.050n {vdd} 131.000n {vdd} 131.050n 0 136.000n 0 136.050n {vdd} 139.000n {vdd} 139.050n 0 144.000n 0 144.050n {vdd} 147.000n {vdd} 147.050n 0 152.000n 0 152.050n {vdd} 155.000n {vdd} 155.050n 0 160.000n 0 160.050n {vdd} 163.000n {vdd} 163.050n 0 168.000n 0 168.050n {vdd} 171.000n {vdd} 171.050n 0 176.000n 0 176.050n {vdd} 179.000n {vdd} 179.050n 0 184.000n 0 184.050n {vdd} 187.000n {vdd} 187.050n 0 192.000n 0 192.050n {vdd} 195.000n {vdd} 195.050n 0 200.000n 0 200.050n {vdd} 203.000n {vdd} 203.050n 0 208.000n 0 208.050n {vdd} 211.000n {vdd} 211.050n 0 216.000n 0 216.050n {vdd} 219.000n {vdd} 219.050n 0 224.000n 0 224.050n {vdd} 227.000n {vdd} 227.050n 0 232.000n 0 232.050n {vdd} 235.000n {vdd} 235.050n 0 240.000n 0 240.050n {vdd} 243.000n {vdd} 243.050n 0 248.000n 0 248.050n {vdd} 251.000n {vdd} 251.050n 0 256.000n 0 256.050n {vdd})
Rsf5 sf5_src sf5 1k
Vsf6 sf6_src 0 PWL(0 0 9.000n 0 9.050n {vdd} 11.000n {vdd} 11.050n 0 17.000n 0 17.050n {vdd} 19.000n {vdd} 19.050n 0 25.000n 0 25.050n {vdd} 27.000n {vdd} 27.050n 0 33.000n 0 33.050n {vdd} 35.000n {vdd} 35.050n 0 41.000n 0 41.050n {vdd} 43.000n {vdd} 43.050n 0 49.000n 0 49.050n {vdd} 51.000n {vdd} 51.050n 0 57.000n 0 57.050n {vdd} 59.000n {vdd} 59.050n 0 65.000n 0 65.050n {vdd} 67.000n {vdd} 67.050n 0 73.000n 0 73.050n {vdd} 75.000n {vdd} 75.050n 0 81.000n 0 81.050n {vdd} 83.000n {vdd} 83.050n 0 89.000n 0 89.050n {vdd} 91.000n {vdd} 91.050n 0 97.000n 0 97.050n {vdd} 99.000n {vdd} 99.050n 0 105.000n 0 105.050n {vdd} 107.000n {vdd} 107.050n 0 113.000n 0 113.050n {vdd} 115.000n {vdd} 115.050n 0 121.000n 0 121.050n {vdd} 123.000n {vdd} 123.050n 0 129.000n 0 129.050n {vdd} 131.000n {vdd} 131.050n 0 137.000n 0 137.050n {vdd} 139.000n {vdd} 139.050n 0 145.000n 0 145.050n {vdd} 147.000n {vdd} 147.050n 0 153.000n 0 153.050n {vdd} 155.000n {vdd} 155.050n 0 161.000n 0 161.050n {vdd} 163.000n {vdd} 163.050n 0 169.000n 0 169.050n {vdd} 171.000n {vdd} 171.050n 0 177.000n 0 177.050n {vdd} 179.000n {vdd} 179.050n 0 185.000n 0 185.050n {vdd} 187.000n {vdd} 187.050n 0 193.000n 0 193.050n {vdd} 195.000n {vdd} 195.050n 0 201.000n 0 201.050n {vdd} 203.000n {vdd} 203.050n 0 209.000n 0 209.050n {vdd} 211.000n {vdd} 211.050n 0 217.000n 0 217.050n {vdd} 219.000n {vdd} 219.050n 0 225.000n 0 225.050n {vdd} 227.000n {vdd} 227.050n 0 233.000n 0 233.050n {vdd} 235.000n {vdd} 235.050n 0 241.000n 0 241.050n {vdd} 243.000n {vdd} 243.050n 0 249.000n 0 249.050n {vdd} 251.000n {vdd} 251.050n 0 257.000n 0 257.050n {vdd})
Rsf6 sf6_src sf6 1k
Vsf7 sf7_src 0 PWL(0 0 10.000n 0 10.050n {vdd} 11.000n {vdd} 11.050n 0 18.000n 0 18.050n {vdd} 19.000n {vdd} 19.050n 0 26.000n 0 26.050n {vdd} 27.000n {vdd} 27.050n 0 34.000n 0 34.050n {vdd} 35.000n {vdd} 35.050n 0 42.000n 0 42.050n {vdd} 43.000n {vdd} 43.050n 0 50.000n 0 50.050n {vdd} 51.000n {vdd} 51.050n 0 58.000n 0 58.050n {vdd} 59.000n {vdd} 59.050n 0 66.000n 0 66.050n {vdd} 67.000n {vdd} 67.050n 0 74.000n 0 74.050n {vdd} 75.000n {vdd} 75.050n 0 82.000n 0 82.050n {vdd} 83.000n {vdd} 83.050n 0 90.000n 0 90.050n {vdd} 91.000n {vdd} 91.050n 0 98.000n 0 98.050n {vdd} 99.000n {vdd} 99.050n 0 106.000n 0 106.050n {vdd} 107.000n {vdd} 107.050n 0 114.000n 0 114.050n {vdd} 115.000n {vdd} 115.050n 0 122.000n 0 122.050n {vdd} 123.000n {vdd} 123.050n 0 130.000n 0 130.050n {vdd} 131.000n {vdd} 131.050n 0 138.000n 0 138.050n {vdd} 139.000n {vdd} 139.050n 0 146.000n 0 146.050n {vdd} 147.000n {vdd} 147.050n 0 154.000n 0 154.050n {vdd} 155.000n {vdd} 155.050n 0 162.000n 0 162.050n {vdd} 163.000n {vdd} 163.050n 0 170.000n 0 170.050n {vdd} 171.000n {vdd} 171.050n 0 178.000n 0 178.050n {vdd} 179.000n {vdd} 179.050n 0 186.000n 0 186.050n {vdd} 187.000n {vdd} 187.050n 0 194.000n 0 194.050n {vdd} 195.000n {vdd} 195.050n 0 202.000n 0 202.050n {vdd} 203.000n {vdd} 203.050n 0 210.000n 0 210.050n {vdd} 211.000n {vdd} 211.050n 0 218.000n 0 218.050n {vdd} 219.000n {vdd} 219.050n 0 226.000n 0 226.050n {vdd} 227.000n {vdd} 227.050n 0 234.000n 0 234.050n {vdd} 235.000n {vdd} 235.050n 0 242.000n 0 242.050n {vdd} 243.000n {vdd} 243.050n 0 250.000n 0 250.050n {vdd} 251.000n {vdd} 251.050n 0 258.000n 0 258.050n {vdd})
Rsf7 sf7_src sf7 1k

* deskew code
Vdg0 dg0_src 0 PWL(0 0 11.000n 0 11.050n {vdd} 27.000n {vdd} 27.050n 0 43.000n 0 43.050n {vdd} 59.000n {vdd} 59.050n 0)
Rdg0 dg0_src dg0 1k
Vdg1 dg1_src 0 PWL(0 0 19.000n 0 19.050n {vdd} 51.000n {vdd} 51.050n 0)
Rdg1 dg1_src dg1 1k
Vdg2 dg2_src 0 PWL(0 0 35.000n 0 35.050n {vdd})
Rdg2 dg2_src dg2 1k
Vdf1 df1_src 0 PWL(0 0 4.000n 0 4.050n {vdd} 11.000n {vdd} 11.050n 0 12.000n 0 12.050n {vdd} 19.000n {vdd} 19.050n 0 20.000n 0 20.050n {vdd} 27.000n {vdd} 27.050n 0 28.000n 0 28.050n {vdd} 35.000n {vdd} 35.050n 0 36.000n 0 36.050n {vdd} 43.000n {vdd} 43.050n 0 44.000n 0 44.050n {vdd} 51.000n {vdd} 51.050n 0 52.000n 0 52.050n {vdd} 59.000n {vdd} 59.050n 0 60.000n 0 60.050n {vdd})
Rdf1 df1_src df1 1k
Vdf2 df2_src 0 PWL(0 0 5.000n 0 5.050n {vdd} 11.000n {vdd} 11.050n 0 13.000n 0 13.050n {vdd} 19.000n {vdd} 19.050n 0 21.000n 0 21.050n {vdd} 27.000n {vdd} 27.050n 0 29.000n 0 29.050n {vdd} 35.000n {vdd} 35.050n 0 37.000n 0 37.050n {vdd} 43.000n {vdd} 43.050n 0 45.000n 0 45.050n {vdd} 51.000n {vdd} 51.050n 0 53.000n 0 53.050n {vdd} 59.000n {vdd} 59.050n 0 61.000n 0 61.050n {vdd})
Rdf2 df2_src df2 1k
Vdf3 df3_src 0 PWL(0 0 6.000n 0 6.050n {vdd} 11.000n {vdd} 11.050n 0 14.000n 0 14.050n {vdd} 19.000n {vdd} 19.050n 0 22.000n 0 22.050n {vdd} 27.000n {vdd} 27.050n 0 30.000n 0 30.050n {vdd} 35.000n {vdd} 35.050n 0 38.000n 0 38.050n {vdd} 43.000n {vdd} 43.050n 0 46.000n 0 46.050n {vdd} 51.000n {vdd} 51.050n 0 54.000n 0 54.050n {vdd} 59.000n {vdd} 59.050n 0 62.000n 0 62.050n {vdd})
Rdf3 df3_src df3 1k
Vdf4 df4_src 0 PWL(0 0 7.000n 0 7.050n {vdd} 11.000n {vdd} 11.050n 0 15.000n 0 15.050n {vdd} 19.000n {vdd} 19.050n 0 23.000n 0 23.050n {vdd} 27.000n {vdd} 27.050n 0 31.000n 0 31.050n {vdd} 35.000n {vdd} 35.050n 0 39.000n 0 39.050n {vdd} 43.000n {vdd} 43.050n 0 47.000n 0 47.050n {vdd} 51.000n {vdd} 51.050n 0 55.000n 0 55.050n {vdd} 59.000n {vdd} 59.050n 0 63.000n 0 63.050n {vdd})
Rdf4 df4_src df4 1k
Vdf5 df5_src 0 PWL(0 0 8.000n 0 8.050n {vdd} 11.000n {vdd} 11.050n 0 16.000n 0 16.050n {vdd} 19.000n {vdd} 19.050n 0 24.000n 0 24.050n {vdd} 27.000n {vdd} 27.050n 0 32.000n 0 32.050n {vdd} 35.000n {vdd} 35.050n 0 40.000n 0 40.050n {vdd} 43.000n {vdd} 43.050n 0 48.000n 0 48.050n {vdd} 51.000n {vdd} 51.050n 0 56.000n 0 56.050n {vdd} 59.000n {vdd} 59.050n 0 64.000n 0 64.050n {vdd})
Rdf5 df5_src df5 1k
Vdf6 df6_src 0 PWL(0 0 9.000n 0 9.050n {vdd} 11.000n {vdd} 11.050n 0 17.000n 0 17.050n {vdd} 19.000n {vdd} 19.050n 0 25.000n 0 25.050n {vdd} 27.000n {vdd} 27.050n 0 33.000n 0 33.050n {vdd} 35.000n {vdd} 35.050n 0 41.000n 0 41.050n {vdd} 43.000n {vdd} 43.050n 0 49.000n 0 49.050n {vdd} 51.000n {vdd} 51.050n 0 57.000n 0 57.050n {vdd} 59.000n {vdd} 59.050n 0 65.000n 0 65.050n {vdd})
Rdf6 df6_src df6 1k
Vdf7 df7_src 0 PWL(0 0 10.000n 0 10.050n {vdd} 11.000n {vdd} 11.050n 0 18.000n 0 18.050n {vdd} 19.000n {vdd} 19.050n 0 26.000n 0 26.050n {vdd} 27.000n {vdd} 27.050n 0 34.000n 0 34.050n {vdd} 35.000n {vdd} 35.050n 0 42.000n 0 42.050n {vdd} 43.000n {vdd} 43.050n 0 50.000n 0 50.050n {vdd} 51.000n {vdd} 51.050n 0 58.000n 0 58.050n {vdd} 59.000n {vdd} 59.050n 0 66.000n 0 66.050n {vdd})
Rdf7 df7_src df7 1k

* lines under test
Xstrobe in_t in_c sg0 sg1 sg2 sg3 sg4 sf1 sf2 sf3 sf4 sf5 sf6 sf7 strobe_out vstrobe vss strobe_delay
Xdeskew dq_clk dg0 dg1 dg2 df1 df2 df3 df4 df5 df6 df7 deskew_out vdeskew vss deskew_delay

* loads
Xnext strobe_out next_t next_c vdd vss rail_splitter
Cnext_t next_t 0 6f ; first delay unit estimate
Cnext_c next_c 0 6f ; first delay unit estimate
Cflop strobe_out 0 4f ; divider flop clock estimate
Cw4 strobe_out 0 6f ; wire estimate
Cbuf deskew_out 0 8f ; clock buffer input estimate
Cw5 deskew_out 0 4f ; wire estimate


.control
set num_threads=1
option method=gear
tran 20p 263.3n
let vh = 0.5*v(vdd)[0]

* Strobe: each output edge is searched from the previous cycle's delay. An edge that the
* line swallows while the code changes shows up as a jump of one period, which is taken
* back out and counted.
let nstrobe = 256
let rise = vector(nstrobe)
let fall = vector(nstrobe)
meas tran tin0 when v(in_t)=vh rise=1
meas tran tout0 when v(strobe_out)=vh rise=1 td=tin0
let dprev = tout0 - tin0
meas tran tfin0 when v(in_t)=vh fall=1
meas tran tfout0 when v(strobe_out)=vh fall=1 td=tfin0
let fprev = tfout0 - tfin0
let lost = 0
let n = 1 - 3
while n < nstrobe
  let tfrom = 0.3n + (3+n)*1.0n - 0.4n
  meas tran tin when v(in_t)=vh rise=1 td=$&tfrom
  let tfrom = tin + dprev - 0.4n
  meas tran tout when v(strobe_out)=vh rise=1 td=$&tfrom
  let dnow = tout - tin
  if dnow - dprev > 0.5n
    let dnow = dnow - 1.0n
    let lost = lost + 1
  end
  let dprev = dnow
  let tfrom = tin + 0.2n
  meas tran tfin when v(in_t)=vh fall=1 td=$&tfrom
  let tfrom = tfin + fprev - 0.4n
  meas tran tfout when v(strobe_out)=vh fall=1 td=$&tfrom
  let fnow = tfout - tfin
  if fnow - fprev > 0.5n
    let fnow = fnow - 1.0n
  end
  let fprev = fnow
  if n >= 0
    let rise[n] = dprev*1e12
    let fall[n] = fprev*1e12
    let rr = dprev*1e12
    let ff = fprev*1e12
    echo "strobe_code $&n rise_ps $&rr fall_ps $&ff"
  end
  let n = n + 1
end

* deskew
let ndeskew = 64
let drise = vector(ndeskew)
meas tran tdin0 when v(dq_clk)=vh rise=1
meas tran tdout0 when v(deskew_out)=vh rise=1 td=tdin0
let dprev = tdout0 - tdin0
let n = 1 - 3
while n < ndeskew
  let tfrom = 0.3n + (3+n)*1.0n - 0.4n
  meas tran tin when v(dq_clk)=vh rise=1 td=$&tfrom
  let tfrom = tin + dprev - 0.4n
  meas tran tout when v(deskew_out)=vh rise=1 td=$&tfrom
  let dnow = tout - tin
  if dnow - dprev > 0.5n
    let dnow = dnow - 1.0n
  end
  let dprev = dnow
  if n >= 0
    let drise[n] = dprev*1e12
    let rr = dprev*1e12
    echo "deskew_code $&n rise_ps $&rr"
  end
  let n = n + 1
end

* figures
let step = rise[1,nstrobe-1] - rise[0,nstrobe-2]
let dcd = rise - fall
let fine_sum = 0
let fine_count = 0
let boundary_max = -1e3
let n = 0
while n < nstrobe-1
  if (n % 8) = 7
    if step[n] > boundary_max
      let boundary_max = step[n]
    end
  else
    let fine_sum = fine_sum + step[n]
    let fine_count = fine_count + 1
  end
  let n = n + 1
end
meas tran istrobe avg i(vstrobe) from=3.3n to=259.3n
meas tran ideskew avg i(vdeskew) from=3.3n to=259.3n
let strobe_range_ps = rise[nstrobe-1] - rise[0]
let strobe_step_max_ps = vecmax(step)
let strobe_step_min_ps = vecmin(step)
let deskew_range_ps = drise[ndeskew-1] - drise[0]
let strobe_fine_step_ps = fine_sum/fine_count
let strobe_boundary_step_max_ps = boundary_max
let strobe_dcd_max_ps = vecmax(abs(dcd))
let strobe_power_uw = -istrobe*v(vdd)[0]*1e6
let deskew_power_uw = -ideskew*v(vdd)[0]*1e6
let strobe_delay0_ps = rise[0]

* output edges against strobe edges that have left the line
let tcut = 263.3n - rise[nstrobe-1]*1e-12
let npts = length(time)
let above = v(in_t) gt vh
let change = (above[1,npts-1] - above[0,npts-2]) gt 0.5
let early = time[1,npts-1] lt tcut
let in_edges = mean(change*early)*(npts-1)
let above = v(strobe_out) gt vh
let change = (above[1,npts-1] - above[0,npts-2]) gt 0.5
let out_edges = mean(change)*(npts-1)
let strobe_extra_edges = out_edges - in_edges
let strobe_lost_edges = lost
let deskew_step_max_ps = vecmax(drise[1,ndeskew-1] - drise[0,ndeskew-2])
let deskew_step_min_ps = vecmin(drise[1,ndeskew-1] - drise[0,ndeskew-2])
print strobe_range_ps strobe_step_max_ps strobe_step_min_ps deskew_range_ps
print strobe_fine_step_ps strobe_boundary_step_max_ps strobe_dcd_max_ps strobe_power_uw
print strobe_delay0_ps deskew_step_max_ps deskew_step_min_ps deskew_power_uw strobe_extra_edges strobe_lost_edges
.endc
.end
