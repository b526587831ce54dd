* 1 MHz bench clock to 400 us, written by scripts/bench_clock.py, do not edit
.subckt bench_clock out vss
vclock out vss pwl(
+ 0n 0 500n 0 501n {vddd} 1000n {vddd}
+ 1001n 0 1500n 0 1501n {vddd} 2000n {vddd}
+ 2001n 0 2500n 0 2501n {vddd} 3000n {vddd}
+ 3001n 0 3500n 0 3501n {vddd} 4000n {vddd}
+ 4001n 0 4500n 0 4501n {vddd} 5000n {vddd}
+ 5001n 0 5500n 0 5501n {vddd} 6000n {vddd}
+ 6001n 0 6500n 0 6501n {vddd} 7000n {vddd}
+ 7001n 0 7500n 0 7501n {vddd} 8000n {vddd}
+ 8001n 0 8500n 0 8501n {vddd} 9000n {vddd}
+ 9001n 0 9500n 0 9501n {vddd} 10000n {vddd}
+ 10001n 0 10500n 0 10501n {vddd} 11000n {vddd}
+ 11001n 0 11500n 0 11501n {vddd} 12000n {vddd}
+ 12001n 0 12500n 0 12501n {vddd} 13000n {vddd}
+ 13001n 0 13500n 0 13501n {vddd} 14000n {vddd}
+ 14001n 0 14500n 0 14501n {vddd} 15000n {vddd}
+ 15001n 0 15500n 0 15501n {vddd} 16000n {vddd}
+ 16001n 0 16500n 0 16501n {vddd} 17000n {vddd}
+ 17001n 0 17500n 0 17501n {vddd} 18000n {vddd}
+ 18001n 0 18500n 0 18501n {vddd} 19000n {vddd}
+ 19001n 0 19500n 0 19501n {vddd} 20000n {vddd}
+ 20001n 0 20500n 0 20501n {vddd} 21000n {vddd}
+ 21001n 0 21500n 0 21501n {vddd} 22000n {vddd}
+ 22001n 0 22500n 0 22501n {vddd} 23000n {vddd}
+ 23001n 0 23500n 0 23501n {vddd} 24000n {vddd}
+ 24001n 0 24500n 0 24501n {vddd} 25000n {vddd}
+ 25001n 0 25500n 0 25501n {vddd} 26000n {vddd}
+ 26001n 0 26500n 0 26501n {vddd} 27000n {vddd}
+ 27001n 0 27500n 0 27501n {vddd} 28000n {vddd}
+ 28001n 0 28500n 0 28501n {vddd} 29000n {vddd}
+ 29001n 0 29500n 0 29501n {vddd} 30000n {vddd}
+ 30001n 0 30500n 0 30501n {vddd} 31000n {vddd}
+ 31001n 0 31500n 0 31501n {vddd} 32000n {vddd}
+ 32001n 0 32500n 0 32501n {vddd} 33000n {vddd}
+ 33001n 0 33500n 0 33501n {vddd} 34000n {vddd}
+ 34001n 0 34500n 0 34501n {vddd} 35000n {vddd}
+ 35001n 0 35500n 0 35501n {vddd} 36000n {vddd}
+ 36001n 0 36500n 0 36501n {vddd} 37000n {vddd}
+ 37001n 0 37500n 0 37501n {vddd} 38000n {vddd}
+ 38001n 0 38500n 0 38501n {vddd} 39000n {vddd}
+ 39001n 0 39500n 0 39501n {vddd} 40000n {vddd}
+ 40001n 0 40500n 0 40501n {vddd} 41000n {vddd}
+ 41001n 0 41500n 0 41501n {vddd} 42000n {vddd}
+ 42001n 0 42500n 0 42501n {vddd} 43000n {vddd}
+ 43001n 0 43500n 0 43501n {vddd} 44000n {vddd}
+ 44001n 0 44500n 0 44501n {vddd} 45000n {vddd}
+ 45001n 0 45500n 0 45501n {vddd} 46000n {vddd}
+ 46001n 0 46500n 0 46501n {vddd} 47000n {vddd}
+ 47001n 0 47500n 0 47501n {vddd} 48000n {vddd}
+ 48001n 0 48500n 0 48501n {vddd} 49000n {vddd}
+ 49001n 0 49500n 0 49501n {vddd} 50000n {vddd}
+ 50001n 0 50500n 0 50501n {vddd} 51000n {vddd}
+ 51001n 0 51500n 0 51501n {vddd} 52000n {vddd}
+ 52001n 0 52500n 0 52501n {vddd} 53000n {vddd}
+ 53001n 0 53500n 0 53501n {vddd} 54000n {vddd}
+ 54001n 0 54500n 0 54501n {vddd} 55000n {vddd}
+ 55001n 0 55500n 0 55501n {vddd} 56000n {vddd}
+ 56001n 0 56500n 0 56501n {vddd} 57000n {vddd}
+ 57001n 0 57500n 0 57501n {vddd} 58000n {vddd}
+ 58001n 0 58500n 0 58501n {vddd} 59000n {vddd}
+ 59001n 0 59500n 0 59501n {vddd} 60000n {vddd}
+ 60001n 0 60500n 0 60501n {vddd} 61000n {vddd}
+ 61001n 0 61500n 0 61501n {vddd} 62000n {vddd}
+ 62001n 0 62500n 0 62501n {vddd} 63000n {vddd}
+ 63001n 0 63500n 0 63501n {vddd} 64000n {vddd}
+ 64001n 0 64500n 0 64501n {vddd} 65000n {vddd}
+ 65001n 0 65500n 0 65501n {vddd} 66000n {vddd}
+ 66001n 0 66500n 0 66501n {vddd} 67000n {vddd}
+ 67001n 0 67500n 0 67501n {vddd} 68000n {vddd}
+ 68001n 0 68500n 0 68501n {vddd} 69000n {vddd}
+ 69001n 0 69500n 0 69501n {vddd} 70000n {vddd}
+ 70001n 0 70500n 0 70501n {vddd} 71000n {vddd}
+ 71001n 0 71500n 0 71501n {vddd} 72000n {vddd}
+ 72001n 0 72500n 0 72501n {vddd} 73000n {vddd}
+ 73001n 0 73500n 0 73501n {vddd} 74000n {vddd}
+ 74001n 0 74500n 0 74501n {vddd} 75000n {vddd}
+ 75001n 0 75500n 0 75501n {vddd} 76000n {vddd}
+ 76001n 0 76500n 0 76501n {vddd} 77000n {vddd}
+ 77001n 0 77500n 0 77501n {vddd} 78000n {vddd}
+ 78001n 0 78500n 0 78501n {vddd} 79000n {vddd}
+ 79001n 0 79500n 0 79501n {vddd} 80000n {vddd}
+ 80001n 0 80500n 0 80501n {vddd} 81000n {vddd}
+ 81001n 0 81500n 0 81501n {vddd} 82000n {vddd}
+ 82001n 0 82500n 0 82501n {vddd} 83000n {vddd}
+ 83001n 0 83500n 0 83501n {vddd} 84000n {vddd}
+ 84001n 0 84500n 0 84501n {vddd} 85000n {vddd}
+ 85001n 0 85500n 0 85501n {vddd} 86000n {vddd}
+ 86001n 0 86500n 0 86501n {vddd} 87000n {vddd}
+ 87001n 0 87500n 0 87501n {vddd} 88000n {vddd}
+ 88001n 0 88500n 0 88501n {vddd} 89000n {vddd}
+ 89001n 0 89500n 0 89501n {vddd} 90000n {vddd}
+ 90001n 0 90500n 0 90501n {vddd} 91000n {vddd}
+ 91001n 0 91500n 0 91501n {vddd} 92000n {vddd}
+ 92001n 0 92500n 0 92501n {vddd} 93000n {vddd}
+ 93001n 0 93500n 0 93501n {vddd} 94000n {vddd}
+ 94001n 0 94500n 0 94501n {vddd} 95000n {vddd}
+ 95001n 0 95500n 0 95501n {vddd} 96000n {vddd}
+ 96001n 0 96500n 0 96501n {vddd} 97000n {vddd}
+ 97001n 0 97500n 0 97501n {vddd} 98000n {vddd}
+ 98001n 0 98500n 0 98501n {vddd} 99000n {vddd}
+ 99001n 0 99500n 0 99501n {vddd} 100000n {vddd}
+ 100001n 0 100500n 0 100501n {vddd} 101000n {vddd}
+ 101001n 0 101500n 0 101501n {vddd} 102000n {vddd}
+ 102001n 0 102500n 0 102501n {vddd} 103000n {vddd}
+ 103001n 0 103500n 0 103501n {vddd} 104000n {vddd}
+ 104001n 0 104500n 0 104501n {vddd} 105000n {vddd}
+ 105001n 0 105500n 0 105501n {vddd} 106000n {vddd}
+ 106001n 0 106500n 0 106501n {vddd} 107000n {vddd}
+ 107001n 0 107500n 0 107501n {vddd} 108000n {vddd}
+ 108001n 0 108500n 0 108501n {vddd} 109000n {vddd}
+ 109001n 0 109500n 0 109501n {vddd} 110000n {vddd}
+ 110001n 0 110500n 0 110501n {vddd} 111000n {vddd}
+ 111001n 0 111500n 0 111501n {vddd} 112000n {vddd}
+ 112001n 0 112500n 0 112501n {vddd} 113000n {vddd}
+ 113001n 0 113500n 0 113501n {vddd} 114000n {vddd}
+ 114001n 0 114500n 0 114501n {vddd} 115000n {vddd}
+ 115001n 0 115500n 0 115501n {vddd} 116000n {vddd}
+ 116001n 0 116500n 0 116501n {vddd} 117000n {vddd}
+ 117001n 0 117500n 0 117501n {vddd} 118000n {vddd}
+ 118001n 0 118500n 0 118501n {vddd} 119000n {vddd}
+ 119001n 0 119500n 0 119501n {vddd} 120000n {vddd}
+ 120001n 0 120500n 0 120501n {vddd} 121000n {vddd}
+ 121001n 0 121500n 0 121501n {vddd} 122000n {vddd}
+ 122001n 0 122500n 0 122501n {vddd} 123000n {vddd}
+ 123001n 0 123500n 0 123501n {vddd} 124000n {vddd}
+ 124001n 0 124500n 0 124501n {vddd} 125000n {vddd}
+ 125001n 0 125500n 0 125501n {vddd} 126000n {vddd}
+ 126001n 0 126500n 0 126501n {vddd} 127000n {vddd}
+ 127001n 0 127500n 0 127501n {vddd} 128000n {vddd}
+ 128001n 0 128500n 0 128501n {vddd} 129000n {vddd}
+ 129001n 0 129500n 0 129501n {vddd} 130000n {vddd}
+ 130001n 0 130500n 0 130501n {vddd} 131000n {vddd}
+ 131001n 0 131500n 0 131501n {vddd} 132000n {vddd}
+ 132001n 0 132500n 0 132501n {vddd} 133000n {vddd}
+ 133001n 0 133500n 0 133501n {vddd} 134000n {vddd}
+ 134001n 0 134500n 0 134501n {vddd} 135000n {vddd}
+ 135001n 0 135500n 0 135501n {vddd} 136000n {vddd}
+ 136001n 0 136500n 0 136501n {vddd} 137000n {vddd}
+ 137001n 0 137500n 0 137501n {vddd} 138000n {vddd}
+ 138001n 0 138500n 0 138501n {vddd} 139000n {vddd}
+ 139001n 0 139500n 0 139501n {vddd} 140000n {vddd}
+ 140001n 0 140500n 0 140501n {vddd} 141000n {vddd}
+ 141001n 0 141500n 0 141501n {vddd} 142000n {vddd}
+ 142001n 0 142500n 0 142501n {vddd} 143000n {vddd}
+ 143001n 0 143500n 0 143501n {vddd} 144000n {vddd}
+ 144001n 0 144500n 0 144501n {vddd} 145000n {vddd}
+ 145001n 0 145500n 0 145501n {vddd} 146000n {vddd}
+ 146001n 0 146500n 0 146501n {vddd} 147000n {vddd}
+ 147001n 0 147500n 0 147501n {vddd} 148000n {vddd}
+ 148001n 0 148500n 0 148501n {vddd} 149000n {vddd}
+ 149001n 0 149500n 0 149501n {vddd} 150000n {vddd}
+ 150001n 0 150500n 0 150501n {vddd} 151000n {vddd}
+ 151001n 0 151500n 0 151501n {vddd} 152000n {vddd}
+ 152001n 0 152500n 0 152501n {vddd} 153000n {vddd}
+ 153001n 0 153500n 0 153501n {vddd} 154000n {vddd}
+ 154001n 0 154500n 0 154501n {vddd} 155000n {vddd}
+ 155001n 0 155500n 0 155501n {vddd} 156000n {vddd}
+ 156001n 0 156500n 0 156501n {vddd} 157000n {vddd}
+ 157001n 0 157500n 0 157501n {vddd} 158000n {vddd}
+ 158001n 0 158500n 0 158501n {vddd} 159000n {vddd}
+ 159001n 0 159500n 0 159501n {vddd} 160000n {vddd}
+ 160001n 0 160500n 0 160501n {vddd} 161000n {vddd}
+ 161001n 0 161500n 0 161501n {vddd} 162000n {vddd}
+ 162001n 0 162500n 0 162501n {vddd} 163000n {vddd}
+ 163001n 0 163500n 0 163501n {vddd} 164000n {vddd}
+ 164001n 0 164500n 0 164501n {vddd} 165000n {vddd}
+ 165001n 0 165500n 0 165501n {vddd} 166000n {vddd}
+ 166001n 0 166500n 0 166501n {vddd} 167000n {vddd}
+ 167001n 0 167500n 0 167501n {vddd} 168000n {vddd}
+ 168001n 0 168500n 0 168501n {vddd} 169000n {vddd}
+ 169001n 0 169500n 0 169501n {vddd} 170000n {vddd}
+ 170001n 0 170500n 0 170501n {vddd} 171000n {vddd}
+ 171001n 0 171500n 0 171501n {vddd} 172000n {vddd}
+ 172001n 0 172500n 0 172501n {vddd} 173000n {vddd}
+ 173001n 0 173500n 0 173501n {vddd} 174000n {vddd}
+ 174001n 0 174500n 0 174501n {vddd} 175000n {vddd}
+ 175001n 0 175500n 0 175501n {vddd} 176000n {vddd}
+ 176001n 0 176500n 0 176501n {vddd} 177000n {vddd}
+ 177001n 0 177500n 0 177501n {vddd} 178000n {vddd}
+ 178001n 0 178500n 0 178501n {vddd} 179000n {vddd}
+ 179001n 0 179500n 0 179501n {vddd} 180000n {vddd}
+ 180001n 0 180500n 0 180501n {vddd} 181000n {vddd}
+ 181001n 0 181500n 0 181501n {vddd} 182000n {vddd}
+ 182001n 0 182500n 0 182501n {vddd} 183000n {vddd}
+ 183001n 0 183500n 0 183501n {vddd} 184000n {vddd}
+ 184001n 0 184500n 0 184501n {vddd} 185000n {vddd}
+ 185001n 0 185500n 0 185501n {vddd} 186000n {vddd}
+ 186001n 0 186500n 0 186501n {vddd} 187000n {vddd}
+ 187001n 0 187500n 0 187501n {vddd} 188000n {vddd}
+ 188001n 0 188500n 0 188501n {vddd} 189000n {vddd}
+ 189001n 0 189500n 0 189501n {vddd} 190000n {vddd}
+ 190001n 0 190500n 0 190501n {vddd} 191000n {vddd}
+ 191001n 0 191500n 0 191501n {vddd} 192000n {vddd}
+ 192001n 0 192500n 0 192501n {vddd} 193000n {vddd}
+ 193001n 0 193500n 0 193501n {vddd} 194000n {vddd}
+ 194001n 0 194500n 0 194501n {vddd} 195000n {vddd}
+ 195001n 0 195500n 0 195501n {vddd} 196000n {vddd}
+ 196001n 0 196500n 0 196501n {vddd} 197000n {vddd}
+ 197001n 0 197500n 0 197501n {vddd} 198000n {vddd}
+ 198001n 0 198500n 0 198501n {vddd} 199000n {vddd}
+ 199001n 0 199500n 0 199501n {vddd} 200000n {vddd}
+ 200001n 0 200500n 0 200501n {vddd} 201000n {vddd}
+ 201001n 0 201500n 0 201501n {vddd} 202000n {vddd}
+ 202001n 0 202500n 0 202501n {vddd} 203000n {vddd}
+ 203001n 0 203500n 0 203501n {vddd} 204000n {vddd}
+ 204001n 0 204500n 0 204501n {vddd} 205000n {vddd}
+ 205001n 0 205500n 0 205501n {vddd} 206000n {vddd}
+ 206001n 0 206500n 0 206501n {vddd} 207000n {vddd}
+ 207001n 0 207500n 0 207501n {vddd} 208000n {vddd}
+ 208001n 0 208500n 0 208501n {vddd} 209000n {vddd}
+ 209001n 0 209500n 0 209501n {vddd} 210000n {vddd}
+ 210001n 0 210500n 0 210501n {vddd} 211000n {vddd}
+ 211001n 0 211500n 0 211501n {vddd} 212000n {vddd}
+ 212001n 0 212500n 0 212501n {vddd} 213000n {vddd}
+ 213001n 0 213500n 0 213501n {vddd} 214000n {vddd}
+ 214001n 0 214500n 0 214501n {vddd} 215000n {vddd}
+ 215001n 0 215500n 0 215501n {vddd} 216000n {vddd}
+ 216001n 0 216500n 0 216501n {vddd} 217000n {vddd}
+ 217001n 0 217500n 0 217501n {vddd} 218000n {vddd}
+ 218001n 0 218500n 0 218501n {vddd} 219000n {vddd}
+ 219001n 0 219500n 0 219501n {vddd} 220000n {vddd}
+ 220001n 0 220500n 0 220501n {vddd} 221000n {vddd}
+ 221001n 0 221500n 0 221501n {vddd} 222000n {vddd}
+ 222001n 0 222500n 0 222501n {vddd} 223000n {vddd}
+ 223001n 0 223500n 0 223501n {vddd} 224000n {vddd}
+ 224001n 0 224500n 0 224501n {vddd} 225000n {vddd}
+ 225001n 0 225500n 0 225501n {vddd} 226000n {vddd}
+ 226001n 0 226500n 0 226501n {vddd} 227000n {vddd}
+ 227001n 0 227500n 0 227501n {vddd} 228000n {vddd}
+ 228001n 0 228500n 0 228501n {vddd} 229000n {vddd}
+ 229001n 0 229500n 0 229501n {vddd} 230000n {vddd}
+ 230001n 0 230500n 0 230501n {vddd} 231000n {vddd}
+ 231001n 0 231500n 0 231501n {vddd} 232000n {vddd}
+ 232001n 0 232500n 0 232501n {vddd} 233000n {vddd}
+ 233001n 0 233500n 0 233501n {vddd} 234000n {vddd}
+ 234001n 0 234500n 0 234501n {vddd} 235000n {vddd}
+ 235001n 0 235500n 0 235501n {vddd} 236000n {vddd}
+ 236001n 0 236500n 0 236501n {vddd} 237000n {vddd}
+ 237001n 0 237500n 0 237501n {vddd} 238000n {vddd}
+ 238001n 0 238500n 0 238501n {vddd} 239000n {vddd}
+ 239001n 0 239500n 0 239501n {vddd} 240000n {vddd}
+ 240001n 0 240500n 0 240501n {vddd} 241000n {vddd}
+ 241001n 0 241500n 0 241501n {vddd} 242000n {vddd}
+ 242001n 0 242500n 0 242501n {vddd} 243000n {vddd}
+ 243001n 0 243500n 0 243501n {vddd} 244000n {vddd}
+ 244001n 0 244500n 0 244501n {vddd} 245000n {vddd}
+ 245001n 0 245500n 0 245501n {vddd} 246000n {vddd}
+ 246001n 0 246500n 0 246501n {vddd} 247000n {vddd}
+ 247001n 0 247500n 0 247501n {vddd} 248000n {vddd}
+ 248001n 0 248500n 0 248501n {vddd} 249000n {vddd}
+ 249001n 0 249500n 0 249501n {vddd} 250000n {vddd}
+ 250001n 0 250500n 0 250501n {vddd} 251000n {vddd}
+ 251001n 0 251500n 0 251501n {vddd} 252000n {vddd}
+ 252001n 0 252500n 0 252501n {vddd} 253000n {vddd}
+ 253001n 0 253500n 0 253501n {vddd} 254000n {vddd}
+ 254001n 0 254500n 0 254501n {vddd} 255000n {vddd}
+ 255001n 0 255500n 0 255501n {vddd} 256000n {vddd}
+ 256001n 0 256500n 0 256501n {vddd} 257000n {vddd}
+ 257001n 0 257500n 0 257501n {vddd} 258000n {vddd}
+ 258001n 0 258500n 0 258501n {vddd} 259000n {vddd}
+ 259001n 0 259500n 0 259501n {vddd} 260000n {vddd}
+ 260001n 0 260500n 0 260501n {vddd} 261000n {vddd}
+ 261001n 0 261500n 0 261501n {vddd} 262000n {vddd}
+ 262001n 0 262500n 0 262501n {vddd} 263000n {vddd}
+ 263001n 0 263500n 0 263501n {vddd} 264000n {vddd}
+ 264001n 0 264500n 0 264501n {vddd} 265000n {vddd}
+ 265001n 0 265500n 0 265501n {vddd} 266000n {vddd}
+ 266001n 0 266500n 0 266501n {vddd} 267000n {vddd}
+ 267001n 0 267500n 0 267501n {vddd} 268000n {vddd}
+ 268001n 0 268500n 0 268501n {vddd} 269000n {vddd}
+ 269001n 0 269500n 0 269501n {vddd} 270000n {vddd}
+ 270001n 0 270500n 0 270501n {vddd} 271000n {vddd}
+ 271001n 0 271500n 0 271501n {vddd} 272000n {vddd}
+ 272001n 0 272500n 0 272501n {vddd} 273000n {vddd}
+ 273001n 0 273500n 0 273501n {vddd} 274000n {vddd}
+ 274001n 0 274500n 0 274501n {vddd} 275000n {vddd}
+ 275001n 0 275500n 0 275501n {vddd} 276000n {vddd}
+ 276001n 0 276500n 0 276501n {vddd} 277000n {vddd}
+ 277001n 0 277500n 0 277501n {vddd} 278000n {vddd}
+ 278001n 0 278500n 0 278501n {vddd} 279000n {vddd}
+ 279001n 0 279500n 0 279501n {vddd} 280000n {vddd}
+ 280001n 0 280500n 0 280501n {vddd} 281000n {vddd}
+ 281001n 0 281500n 0 281501n {vddd} 282000n {vddd}
+ 282001n 0 282500n 0 282501n {vddd} 283000n {vddd}
+ 283001n 0 283500n 0 283501n {vddd} 284000n {vddd}
+ 284001n 0 284500n 0 284501n {vddd} 285000n {vddd}
+ 285001n 0 285500n 0 285501n {vddd} 286000n {vddd}
+ 286001n 0 286500n 0 286501n {vddd} 287000n {vddd}
+ 287001n 0 287500n 0 287501n {vddd} 288000n {vddd}
+ 288001n 0 288500n 0 288501n {vddd} 289000n {vddd}
+ 289001n 0 289500n 0 289501n {vddd} 290000n {vddd}
+ 290001n 0 290500n 0 290501n {vddd} 291000n {vddd}
+ 291001n 0 291500n 0 291501n {vddd} 292000n {vddd}
+ 292001n 0 292500n 0 292501n {vddd} 293000n {vddd}
+ 293001n 0 293500n 0 293501n {vddd} 294000n {vddd}
+ 294001n 0 294500n 0 294501n {vddd} 295000n {vddd}
+ 295001n 0 295500n 0 295501n {vddd} 296000n {vddd}
+ 296001n 0 296500n 0 296501n {vddd} 297000n {vddd}
+ 297001n 0 297500n 0 297501n {vddd} 298000n {vddd}
+ 298001n 0 298500n 0 298501n {vddd} 299000n {vddd}
+ 299001n 0 299500n 0 299501n {vddd} 300000n {vddd}
+ 300001n 0 300500n 0 300501n {vddd} 301000n {vddd}
+ 301001n 0 301500n 0 301501n {vddd} 302000n {vddd}
+ 302001n 0 302500n 0 302501n {vddd} 303000n {vddd}
+ 303001n 0 303500n 0 303501n {vddd} 304000n {vddd}
+ 304001n 0 304500n 0 304501n {vddd} 305000n {vddd}
+ 305001n 0 305500n 0 305501n {vddd} 306000n {vddd}
+ 306001n 0 306500n 0 306501n {vddd} 307000n {vddd}
+ 307001n 0 307500n 0 307501n {vddd} 308000n {vddd}
+ 308001n 0 308500n 0 308501n {vddd} 309000n {vddd}
+ 309001n 0 309500n 0 309501n {vddd} 310000n {vddd}
+ 310001n 0 310500n 0 310501n {vddd} 311000n {vddd}
+ 311001n 0 311500n 0 311501n {vddd} 312000n {vddd}
+ 312001n 0 312500n 0 312501n {vddd} 313000n {vddd}
+ 313001n 0 313500n 0 313501n {vddd} 314000n {vddd}
+ 314001n 0 314500n 0 314501n {vddd} 315000n {vddd}
+ 315001n 0 315500n 0 315501n {vddd} 316000n {vddd}
+ 316001n 0 316500n 0 316501n {vddd} 317000n {vddd}
+ 317001n 0 317500n 0 317501n {vddd} 318000n {vddd}
+ 318001n 0 318500n 0 318501n {vddd} 319000n {vddd}
+ 319001n 0 319500n 0 319501n {vddd} 320000n {vddd}
+ 320001n 0 320500n 0 320501n {vddd} 321000n {vddd}
+ 321001n 0 321500n 0 321501n {vddd} 322000n {vddd}
+ 322001n 0 322500n 0 322501n {vddd} 323000n {vddd}
+ 323001n 0 323500n 0 323501n {vddd} 324000n {vddd}
+ 324001n 0 324500n 0 324501n {vddd} 325000n {vddd}
+ 325001n 0 325500n 0 325501n {vddd} 326000n {vddd}
+ 326001n 0 326500n 0 326501n {vddd} 327000n {vddd}
+ 327001n 0 327500n 0 327501n {vddd} 328000n {vddd}
+ 328001n 0 328500n 0 328501n {vddd} 329000n {vddd}
+ 329001n 0 329500n 0 329501n {vddd} 330000n {vddd}
+ 330001n 0 330500n 0 330501n {vddd} 331000n {vddd}
+ 331001n 0 331500n 0 331501n {vddd} 332000n {vddd}
+ 332001n 0 332500n 0 332501n {vddd} 333000n {vddd}
+ 333001n 0 333500n 0 333501n {vddd} 334000n {vddd}
+ 334001n 0 334500n 0 334501n {vddd} 335000n {vddd}
+ 335001n 0 335500n 0 335501n {vddd} 336000n {vddd}
+ 336001n 0 336500n 0 336501n {vddd} 337000n {vddd}
+ 337001n 0 337500n 0 337501n {vddd} 338000n {vddd}
+ 338001n 0 338500n 0 338501n {vddd} 339000n {vddd}
+ 339001n 0 339500n 0 339501n {vddd} 340000n {vddd}
+ 340001n 0 340500n 0 340501n {vddd} 341000n {vddd}
+ 341001n 0 341500n 0 341501n {vddd} 342000n {vddd}
+ 342001n 0 342500n 0 342501n {vddd} 343000n {vddd}
+ 343001n 0 343500n 0 343501n {vddd} 344000n {vddd}
+ 344001n 0 344500n 0 344501n {vddd} 345000n {vddd}
+ 345001n 0 345500n 0 345501n {vddd} 346000n {vddd}
+ 346001n 0 346500n 0 346501n {vddd} 347000n {vddd}
+ 347001n 0 347500n 0 347501n {vddd} 348000n {vddd}
+ 348001n 0 348500n 0 348501n {vddd} 349000n {vddd}
+ 349001n 0 349500n 0 349501n {vddd} 350000n {vddd}
+ 350001n 0 350500n 0 350501n {vddd} 351000n {vddd}
+ 351001n 0 351500n 0 351501n {vddd} 352000n {vddd}
+ 352001n 0 352500n 0 352501n {vddd} 353000n {vddd}
+ 353001n 0 353500n 0 353501n {vddd} 354000n {vddd}
+ 354001n 0 354500n 0 354501n {vddd} 355000n {vddd}
+ 355001n 0 355500n 0 355501n {vddd} 356000n {vddd}
+ 356001n 0 356500n 0 356501n {vddd} 357000n {vddd}
+ 357001n 0 357500n 0 357501n {vddd} 358000n {vddd}
+ 358001n 0 358500n 0 358501n {vddd} 359000n {vddd}
+ 359001n 0 359500n 0 359501n {vddd} 360000n {vddd}
+ 360001n 0 360500n 0 360501n {vddd} 361000n {vddd}
+ 361001n 0 361500n 0 361501n {vddd} 362000n {vddd}
+ 362001n 0 362500n 0 362501n {vddd} 363000n {vddd}
+ 363001n 0 363500n 0 363501n {vddd} 364000n {vddd}
+ 364001n 0 364500n 0 364501n {vddd} 365000n {vddd}
+ 365001n 0 365500n 0 365501n {vddd} 366000n {vddd}
+ 366001n 0 366500n 0 366501n {vddd} 367000n {vddd}
+ 367001n 0 367500n 0 367501n {vddd} 368000n {vddd}
+ 368001n 0 368500n 0 368501n {vddd} 369000n {vddd}
+ 369001n 0 369500n 0 369501n {vddd} 370000n {vddd}
+ 370001n 0 370500n 0 370501n {vddd} 371000n {vddd}
+ 371001n 0 371500n 0 371501n {vddd} 372000n {vddd}
+ 372001n 0 372500n 0 372501n {vddd} 373000n {vddd}
+ 373001n 0 373500n 0 373501n {vddd} 374000n {vddd}
+ 374001n 0 374500n 0 374501n {vddd} 375000n {vddd}
+ 375001n 0 375500n 0 375501n {vddd} 376000n {vddd}
+ 376001n 0 376500n 0 376501n {vddd} 377000n {vddd}
+ 377001n 0 377500n 0 377501n {vddd} 378000n {vddd}
+ 378001n 0 378500n 0 378501n {vddd} 379000n {vddd}
+ 379001n 0 379500n 0 379501n {vddd} 380000n {vddd}
+ 380001n 0 380500n 0 380501n {vddd} 381000n {vddd}
+ 381001n 0 381500n 0 381501n {vddd} 382000n {vddd}
+ 382001n 0 382500n 0 382501n {vddd} 383000n {vddd}
+ 383001n 0 383500n 0 383501n {vddd} 384000n {vddd}
+ 384001n 0 384500n 0 384501n {vddd} 385000n {vddd}
+ 385001n 0 385500n 0 385501n {vddd} 386000n {vddd}
+ 386001n 0 386500n 0 386501n {vddd} 387000n {vddd}
+ 387001n 0 387500n 0 387501n {vddd} 388000n {vddd}
+ 388001n 0 388500n 0 388501n {vddd} 389000n {vddd}
+ 389001n 0 389500n 0 389501n {vddd} 390000n {vddd}
+ 390001n 0 390500n 0 390501n {vddd} 391000n {vddd}
+ 391001n 0 391500n 0 391501n {vddd} 392000n {vddd}
+ 392001n 0 392500n 0 392501n {vddd} 393000n {vddd}
+ 393001n 0 393500n 0 393501n {vddd} 394000n {vddd}
+ 394001n 0 394500n 0 394501n {vddd} 395000n {vddd}
+ 395001n 0 395500n 0 395501n {vddd} 396000n {vddd}
+ 396001n 0 396500n 0 396501n {vddd} 397000n {vddd}
+ 397001n 0 397500n 0 397501n {vddd} 398000n {vddd}
+ 398001n 0 398500n 0 398501n {vddd} 399000n {vddd}
+ 399001n 0 399500n 0 399501n {vddd} 400000n {vddd}
+ 400001n 0
+ )
.ends bench_clock
