# Derate table of sg13g2_IOPadTriOut16mA at slow_1p08V_3p0V_125C

Stress file stress/example.txt (SHA-256 f73a83c188fbb6243adb8579f13b6e75b3f43642638b2cea9d84d68e65e5f384), fresh unit run d3f57bef9c0a, aged runs 10% 2002d05aad83, 20% 5035f9c2f3cd, 30% 66619d87f774, 40% 02dd88672276, 50% 50f3bf12c271, 60% 9476b4d4ba74, 70% 30fa2d1fa6bf, 80% be0b771b8b64, 90% ad90106347f1, 100% 1bf586dc4ef7.

A table whose fresh entries all exceed 20 ps carries the ratio aged over fresh at each grid point; any other carries the shift aged less fresh in ns. Interpolate the change and the fresh table bilinearly, as a timing tool interpolates Liberty, and then multiply or add. The minimum, median and maximum below gate nothing.

| level | run | arc | table | kind | minimum | median | maximum | nearest 0.1 ns, 1 pF |
|---|---|---|---|---|---|---|---|---|
| 10 | 2002d05aad83 | c2p to pad combinational | cell_rise | ratio | 1.0333 | 1.0385 | 1.0440 | 1.0424 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p to pad combinational | rise_transition | ratio | 1.0140 | 1.0164 | 1.0182 | 1.0144 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p to pad combinational | cell_fall | ratio | 1.0432 | 1.0535 | 1.0610 | 1.0608 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p to pad combinational | fall_transition | ratio | 1.0029 | 1.0092 | 1.0118 | 1.0037 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0332 | 1.0381 | 1.0429 | 1.0427 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0130 | 1.0163 | 1.0182 | 1.0134 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.0451 | 1.0583 | 1.0683 | 1.0677 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0125 | 1.0128 | 1.0151 | 1.0145 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.0464 | 1.0468 | 1.0501 | 1.0466 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0098 | 1.0100 | 1.0103 | 1.0100 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.0487 | 1.0489 | 1.0501 | 1.0489 at 0.1 ns, 1 pF |
| 10 | 2002d05aad83 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0110 | 1.0111 | 1.0112 | 1.0111 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p to pad combinational | cell_rise | ratio | 1.0483 | 1.0560 | 1.0641 | 1.0619 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p to pad combinational | rise_transition | ratio | 1.0200 | 1.0233 | 1.0260 | 1.0200 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p to pad combinational | cell_fall | ratio | 1.0627 | 1.0778 | 1.0889 | 1.0884 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p to pad combinational | fall_transition | ratio | 1.0048 | 1.0131 | 1.0168 | 1.0056 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0482 | 1.0554 | 1.0627 | 1.0623 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0186 | 1.0231 | 1.0260 | 1.0188 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p_en to pad three_state_enable | cell_fall | ratio | 1.0655 | 1.0848 | 1.0994 | 1.0985 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0178 | 1.0183 | 1.0213 | 1.0207 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p_en to pad three_state_disable | cell_rise | ratio | 1.0679 | 1.0688 | 1.0731 | 1.0684 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0139 | 1.0144 | 1.0148 | 1.0144 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p_en to pad three_state_disable | cell_fall | ratio | 1.0710 | 1.0714 | 1.0730 | 1.0714 at 0.1 ns, 1 pF |
| 20 | 5035f9c2f3cd | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0159 | 1.0160 | 1.0160 | 1.0160 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p to pad combinational | cell_rise | ratio | 1.0604 | 1.0703 | 1.0804 | 1.0777 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p to pad combinational | rise_transition | ratio | 1.0248 | 1.0288 | 1.0321 | 1.0248 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p to pad combinational | cell_fall | ratio | 1.0784 | 1.0973 | 1.1114 | 1.1108 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p to pad combinational | fall_transition | ratio | 1.0062 | 1.0162 | 1.0206 | 1.0067 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0602 | 1.0694 | 1.0787 | 1.0782 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0229 | 1.0285 | 1.0320 | 1.0230 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.0819 | 1.1061 | 1.1245 | 1.1234 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0218 | 1.0224 | 1.0263 | 1.0256 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.0856 | 1.0865 | 1.0917 | 1.0864 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0177 | 1.0180 | 1.0188 | 1.0188 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.0889 | 1.0897 | 1.0915 | 1.0897 at 0.1 ns, 1 pF |
| 30 | 66619d87f774 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0198 | 1.0198 | 1.0199 | 1.0199 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p to pad combinational | cell_rise | ratio | 1.0711 | 1.0830 | 1.0950 | 1.0919 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p to pad combinational | rise_transition | ratio | 1.0289 | 1.0334 | 1.0372 | 1.0289 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p to pad combinational | cell_fall | ratio | 1.0923 | 1.1146 | 1.1316 | 1.1309 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p to pad combinational | fall_transition | ratio | 1.0072 | 1.0187 | 1.0238 | 1.0080 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0709 | 1.0819 | 1.0931 | 1.0924 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0268 | 1.0331 | 1.0372 | 1.0271 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.0965 | 1.1252 | 1.1470 | 1.1457 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0253 | 1.0260 | 1.0302 | 1.0295 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1014 | 1.1027 | 1.1083 | 1.1024 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0200 | 1.0209 | 1.0213 | 1.0213 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1051 | 1.1061 | 1.1079 | 1.1061 at 0.1 ns, 1 pF |
| 40 | 02dd88672276 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0232 | 1.0233 | 1.0234 | 1.0234 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p to pad combinational | cell_rise | ratio | 1.0809 | 1.0946 | 1.1082 | 1.1048 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p to pad combinational | rise_transition | ratio | 1.0323 | 1.0375 | 1.0418 | 1.0323 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p to pad combinational | cell_fall | ratio | 1.1050 | 1.1305 | 1.1500 | 1.1492 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p to pad combinational | fall_transition | ratio | 1.0081 | 1.0210 | 1.0267 | 1.0093 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0806 | 1.0934 | 1.1063 | 1.1055 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0301 | 1.0372 | 1.0417 | 1.0304 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1098 | 1.1426 | 1.1675 | 1.1661 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0284 | 1.0292 | 1.0341 | 1.0330 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1163 | 1.1175 | 1.1239 | 1.1171 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0224 | 1.0232 | 1.0241 | 1.0227 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1199 | 1.1211 | 1.1230 | 1.1211 at 0.1 ns, 1 pF |
| 50 | 50f3bf12c271 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0262 | 1.0264 | 1.0265 | 1.0264 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p to pad combinational | cell_rise | ratio | 1.0900 | 1.1054 | 1.1205 | 1.1169 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p to pad combinational | rise_transition | ratio | 1.0358 | 1.0413 | 1.0460 | 1.0358 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p to pad combinational | cell_fall | ratio | 1.1167 | 1.1451 | 1.1670 | 1.1661 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p to pad combinational | fall_transition | ratio | 1.0091 | 1.0231 | 1.0294 | 1.0101 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0895 | 1.1039 | 1.1185 | 1.1176 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0332 | 1.0410 | 1.0460 | 1.0333 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1219 | 1.1586 | 1.1865 | 1.1849 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0311 | 1.0321 | 1.0377 | 1.0367 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1299 | 1.1314 | 1.1380 | 1.1311 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0251 | 1.0256 | 1.0261 | 1.0261 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1335 | 1.1347 | 1.1368 | 1.1350 at 0.1 ns, 1 pF |
| 60 | 9476b4d4ba74 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0291 | 1.0292 | 1.0293 | 1.0293 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p to pad combinational | cell_rise | ratio | 1.0984 | 1.1155 | 1.1322 | 1.1283 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p to pad combinational | rise_transition | ratio | 1.0385 | 1.0447 | 1.0498 | 1.0386 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p to pad combinational | cell_fall | ratio | 1.1276 | 1.1589 | 1.1830 | 1.1819 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p to pad combinational | fall_transition | ratio | 1.0099 | 1.0249 | 1.0317 | 1.0113 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0979 | 1.1140 | 1.1301 | 1.1291 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0359 | 1.0443 | 1.0498 | 1.0362 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1334 | 1.1737 | 1.2043 | 1.2026 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0336 | 1.0347 | 1.0408 | 1.0392 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1430 | 1.1447 | 1.1515 | 1.1445 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0270 | 1.0277 | 1.0283 | 1.0283 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1464 | 1.1476 | 1.1498 | 1.1481 at 0.1 ns, 1 pF |
| 70 | 30fa2d1fa6bf | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0316 | 1.0317 | 1.0318 | 1.0316 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p to pad combinational | cell_rise | ratio | 1.1067 | 1.1256 | 1.1437 | 1.1396 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p to pad combinational | rise_transition | ratio | 1.0411 | 1.0480 | 1.0535 | 1.0411 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p to pad combinational | cell_fall | ratio | 1.1384 | 1.1726 | 1.1988 | 1.1977 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p to pad combinational | fall_transition | ratio | 1.0106 | 1.0267 | 1.0340 | 1.0122 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.1062 | 1.1239 | 1.1416 | 1.1405 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0385 | 1.0476 | 1.0534 | 1.0386 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1448 | 1.1886 | 1.2220 | 1.2202 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0361 | 1.0372 | 1.0437 | 1.0422 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1561 | 1.1579 | 1.1650 | 1.1576 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0290 | 1.0300 | 1.0307 | 1.0307 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1591 | 1.1605 | 1.1627 | 1.1611 at 0.1 ns, 1 pF |
| 80 | be0b771b8b64 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0341 | 1.0342 | 1.0343 | 1.0343 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p to pad combinational | cell_rise | ratio | 1.1148 | 1.1353 | 1.1549 | 1.1506 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p to pad combinational | rise_transition | ratio | 1.0440 | 1.0511 | 1.0570 | 1.0441 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p to pad combinational | cell_fall | ratio | 1.1488 | 1.1857 | 1.2142 | 1.2129 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p to pad combinational | fall_transition | ratio | 1.0105 | 1.0284 | 1.0361 | 1.0133 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.1142 | 1.1334 | 1.1527 | 1.1516 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0410 | 1.0506 | 1.0569 | 1.0413 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1557 | 1.2030 | 1.2391 | 1.2371 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0383 | 1.0395 | 1.0464 | 1.0452 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1688 | 1.1707 | 1.1779 | 1.1702 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0312 | 1.0319 | 1.0325 | 1.0325 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1714 | 1.1731 | 1.1751 | 1.1737 at 0.1 ns, 1 pF |
| 90 | ad90106347f1 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0366 | 1.0366 | 1.0367 | 1.0367 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p to pad combinational | cell_rise | ratio | 1.1224 | 1.1446 | 1.1654 | 1.1611 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p to pad combinational | rise_transition | ratio | 1.0465 | 1.0540 | 1.0602 | 1.0467 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p to pad combinational | cell_fall | ratio | 1.1586 | 1.1982 | 1.2287 | 1.2274 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p to pad combinational | fall_transition | ratio | 1.0118 | 1.0300 | 1.0381 | 1.0137 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.1218 | 1.1425 | 1.1633 | 1.1621 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0432 | 1.0535 | 1.0602 | 1.0437 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1660 | 1.2166 | 1.2552 | 1.2531 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0405 | 1.0418 | 1.0486 | 1.0483 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1807 | 1.1829 | 1.1902 | 1.1822 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0327 | 1.0335 | 1.0343 | 1.0343 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1831 | 1.1850 | 1.1869 | 1.1857 at 0.1 ns, 1 pF |
| 100 | 1bf586dc4ef7 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0388 | 1.0389 | 1.0389 | 1.0389 at 0.1 ns, 1 pF |

## Playback at the aged units' unseen points

- PASS playback of the level 10% derate table on the fresh tables at 48 unseen points: worst c2p to pad combinational fall_transition +0.25% (+5.29 ps) at 1.8626 ns, 5.6323 pF, 0.05 of the 5% or 2 ps bound
- PASS playback of the level 20% derate table on the fresh tables at 48 unseen points: worst c2p to pad combinational fall_transition +0.24% (+5.16 ps) at 1.8626 ns, 5.6323 pF, 0.05 of the 5% or 2 ps bound
- PASS playback of the level 30% derate table on the fresh tables at 48 unseen points: worst c2p to pad combinational fall_transition +0.23% (+5.05 ps) at 1.8626 ns, 5.6323 pF, 0.05 of the 5% or 2 ps bound
- PASS playback of the level 40% derate table on the fresh tables at 48 unseen points: worst c2p to pad combinational fall_transition +0.23% (+4.98 ps) at 1.8626 ns, 5.6323 pF, 0.05 of the 5% or 2 ps bound
- PASS playback of the level 50% derate table on the fresh tables at 48 unseen points: worst c2p to pad combinational fall_transition +0.23% (+4.92 ps) at 1.8626 ns, 5.6323 pF, 0.05 of the 5% or 2 ps bound
- PASS playback of the level 60% derate table on the fresh tables at 48 unseen points: worst c2p to pad combinational fall_transition +0.22% (+4.87 ps) at 1.8626 ns, 5.6323 pF, 0.04 of the 5% or 2 ps bound
- PASS playback of the level 70% derate table on the fresh tables at 48 unseen points: worst c2p_en to pad three_state_disable cell_rise -0.22% (-5.44 ps) at 1.8626 ns, 5.6323 pF, 0.04 of the 5% or 2 ps bound
- PASS playback of the level 80% derate table on the fresh tables at 48 unseen points: worst c2p to pad combinational fall_transition +0.22% (+4.71 ps) at 1.8626 ns, 5.6323 pF, 0.04 of the 5% or 2 ps bound
- PASS playback of the level 90% derate table on the fresh tables at 48 unseen points: worst c2p to pad combinational fall_transition +0.21% (+4.66 ps) at 1.8626 ns, 5.6323 pF, 0.04 of the 5% or 2 ps bound
- PASS playback of the level 100% derate table on the fresh tables at 48 unseen points: worst c2p_en to pad three_state_disable cell_rise -0.23% (-5.86 ps) at 1.8626 ns, 5.6323 pF, 0.05 of the 5% or 2 ps bound

## Square law against the simulated slowdown (printed only)

The I_ON square law predicts (mu/mu_aged)·((V − Vth)/(V − Vth − ΔVth))² for each stage's device type at its supply, with Vth as we measure it. The simulated slowdown is the median of each delay table's ratio over its grid.

| level | stage | device | supply | Vth (V) | ΔVth (V) | mobility ratio | square law |
|---|---|---|---|---|---|---|---|
| 10 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.0114 | 0.9921 | 1.0179 |
| 10 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.019 | 0.9858 | 1.0305 |
| 10 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.0114 | 0.9921 | 1.0655 |
| 10 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.0095 | 0.9937 | 1.0407 |
| 10 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.0158 | 0.9889 | 1.0642 |
| 20 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.0161 | 0.9888 | 1.0254 |
| 20 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.0268 | 0.9799 | 1.0435 |
| 20 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.0161 | 0.9888 | 1.0943 |
| 20 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.0134 | 0.9911 | 1.0581 |
| 20 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.0224 | 0.9843 | 1.0927 |
| 30 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.0197 | 0.9863 | 1.0312 |
| 30 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.0329 | 0.9754 | 1.0537 |
| 30 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.0197 | 0.9863 | 1.1171 |
| 30 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.0164 | 0.989 | 1.0718 |
| 30 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.0274 | 0.9808 | 1.1149 |
| 40 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.0228 | 0.9842 | 1.0362 |
| 40 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.0379 | 0.9715 | 1.0623 |
| 40 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.0228 | 0.9842 | 1.1372 |
| 40 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.019 | 0.9874 | 1.0837 |
| 40 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.0316 | 0.9779 | 1.1341 |
| 50 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.0255 | 0.9823 | 1.0406 |
| 50 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.0424 | 0.9682 | 1.0700 |
| 50 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.0255 | 0.9823 | 1.1552 |
| 50 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.0212 | 0.9859 | 1.0940 |
| 50 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.0354 | 0.9753 | 1.1518 |
| 60 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.0279 | 0.9806 | 1.0446 |
| 60 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.0465 | 0.9651 | 1.0772 |
| 60 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.0279 | 0.9806 | 1.1715 |
| 60 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.0232 | 0.9845 | 1.1036 |
| 60 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.0387 | 0.9729 | 1.1676 |
| 70 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.0301 | 0.9791 | 1.0482 |
| 70 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.0502 | 0.9624 | 1.0836 |
| 70 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.0301 | 0.9791 | 1.1867 |
| 70 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.0251 | 0.9833 | 1.1126 |
| 70 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.0418 | 0.9707 | 1.1827 |
| 80 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.0322 | 0.9776 | 1.0517 |
| 80 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.0537 | 0.9598 | 1.0897 |
| 80 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.0322 | 0.9776 | 1.2016 |
| 80 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.0268 | 0.9821 | 1.1210 |
| 80 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.0447 | 0.9687 | 1.1970 |
| 90 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.0342 | 0.9763 | 1.0549 |
| 90 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.0569 | 0.9573 | 1.0955 |
| 90 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.0342 | 0.9763 | 1.2158 |
| 90 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.0285 | 0.981 | 1.1293 |
| 90 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.0474 | 0.9668 | 1.2105 |
| 100 | output stage | hv_nmos | iovdd 3 V | 0.6636 | 0.036 | 0.975 | 1.0580 |
| 100 | output stage | hv_pmos | iovdd 3 V | 0.5798 | 0.06 | 0.955 | 1.1010 |
| 100 | level shifter | hv_nmos | vdd 1.08 V | 0.6636 | 0.036 | 0.975 | 1.2290 |
| 100 | core | lv_nmos | vdd 1.08 V | 0.5089 | 0.03 | 0.98 | 1.1367 |
| 100 | core | lv_pmos | vdd 1.08 V | 0.4532 | 0.05 | 0.965 | 1.2237 |

| level | arc | table | simulated median | simulated nearest the point |
|---|---|---|---|---|
| 10 | c2p to pad combinational | cell_rise | 1.0385 | 1.0424 |
| 10 | c2p to pad combinational | cell_fall | 1.0535 | 1.0608 |
| 10 | c2p_en to pad three_state_enable | cell_rise | 1.0381 | 1.0427 |
| 10 | c2p_en to pad three_state_enable | cell_fall | 1.0583 | 1.0677 |
| 10 | c2p_en to pad three_state_disable | cell_rise | 1.0468 | 1.0466 |
| 10 | c2p_en to pad three_state_disable | cell_fall | 1.0489 | 1.0489 |
| 20 | c2p to pad combinational | cell_rise | 1.0560 | 1.0619 |
| 20 | c2p to pad combinational | cell_fall | 1.0778 | 1.0884 |
| 20 | c2p_en to pad three_state_enable | cell_rise | 1.0554 | 1.0623 |
| 20 | c2p_en to pad three_state_enable | cell_fall | 1.0848 | 1.0985 |
| 20 | c2p_en to pad three_state_disable | cell_rise | 1.0688 | 1.0684 |
| 20 | c2p_en to pad three_state_disable | cell_fall | 1.0714 | 1.0714 |
| 30 | c2p to pad combinational | cell_rise | 1.0703 | 1.0777 |
| 30 | c2p to pad combinational | cell_fall | 1.0973 | 1.1108 |
| 30 | c2p_en to pad three_state_enable | cell_rise | 1.0694 | 1.0782 |
| 30 | c2p_en to pad three_state_enable | cell_fall | 1.1061 | 1.1234 |
| 30 | c2p_en to pad three_state_disable | cell_rise | 1.0865 | 1.0864 |
| 30 | c2p_en to pad three_state_disable | cell_fall | 1.0897 | 1.0897 |
| 40 | c2p to pad combinational | cell_rise | 1.0830 | 1.0919 |
| 40 | c2p to pad combinational | cell_fall | 1.1146 | 1.1309 |
| 40 | c2p_en to pad three_state_enable | cell_rise | 1.0819 | 1.0924 |
| 40 | c2p_en to pad three_state_enable | cell_fall | 1.1252 | 1.1457 |
| 40 | c2p_en to pad three_state_disable | cell_rise | 1.1027 | 1.1024 |
| 40 | c2p_en to pad three_state_disable | cell_fall | 1.1061 | 1.1061 |
| 50 | c2p to pad combinational | cell_rise | 1.0946 | 1.1048 |
| 50 | c2p to pad combinational | cell_fall | 1.1305 | 1.1492 |
| 50 | c2p_en to pad three_state_enable | cell_rise | 1.0934 | 1.1055 |
| 50 | c2p_en to pad three_state_enable | cell_fall | 1.1426 | 1.1661 |
| 50 | c2p_en to pad three_state_disable | cell_rise | 1.1175 | 1.1171 |
| 50 | c2p_en to pad three_state_disable | cell_fall | 1.1211 | 1.1211 |
| 60 | c2p to pad combinational | cell_rise | 1.1054 | 1.1169 |
| 60 | c2p to pad combinational | cell_fall | 1.1451 | 1.1661 |
| 60 | c2p_en to pad three_state_enable | cell_rise | 1.1039 | 1.1176 |
| 60 | c2p_en to pad three_state_enable | cell_fall | 1.1586 | 1.1849 |
| 60 | c2p_en to pad three_state_disable | cell_rise | 1.1314 | 1.1311 |
| 60 | c2p_en to pad three_state_disable | cell_fall | 1.1347 | 1.1350 |
| 70 | c2p to pad combinational | cell_rise | 1.1155 | 1.1283 |
| 70 | c2p to pad combinational | cell_fall | 1.1589 | 1.1819 |
| 70 | c2p_en to pad three_state_enable | cell_rise | 1.1140 | 1.1291 |
| 70 | c2p_en to pad three_state_enable | cell_fall | 1.1737 | 1.2026 |
| 70 | c2p_en to pad three_state_disable | cell_rise | 1.1447 | 1.1445 |
| 70 | c2p_en to pad three_state_disable | cell_fall | 1.1476 | 1.1481 |
| 80 | c2p to pad combinational | cell_rise | 1.1256 | 1.1396 |
| 80 | c2p to pad combinational | cell_fall | 1.1726 | 1.1977 |
| 80 | c2p_en to pad three_state_enable | cell_rise | 1.1239 | 1.1405 |
| 80 | c2p_en to pad three_state_enable | cell_fall | 1.1886 | 1.2202 |
| 80 | c2p_en to pad three_state_disable | cell_rise | 1.1579 | 1.1576 |
| 80 | c2p_en to pad three_state_disable | cell_fall | 1.1605 | 1.1611 |
| 90 | c2p to pad combinational | cell_rise | 1.1353 | 1.1506 |
| 90 | c2p to pad combinational | cell_fall | 1.1857 | 1.2129 |
| 90 | c2p_en to pad three_state_enable | cell_rise | 1.1334 | 1.1516 |
| 90 | c2p_en to pad three_state_enable | cell_fall | 1.2030 | 1.2371 |
| 90 | c2p_en to pad three_state_disable | cell_rise | 1.1707 | 1.1702 |
| 90 | c2p_en to pad three_state_disable | cell_fall | 1.1731 | 1.1737 |
| 100 | c2p to pad combinational | cell_rise | 1.1446 | 1.1611 |
| 100 | c2p to pad combinational | cell_fall | 1.1982 | 1.2274 |
| 100 | c2p_en to pad three_state_enable | cell_rise | 1.1425 | 1.1621 |
| 100 | c2p_en to pad three_state_enable | cell_fall | 1.2166 | 1.2531 |
| 100 | c2p_en to pad three_state_disable | cell_rise | 1.1829 | 1.1822 |
| 100 | c2p_en to pad three_state_disable | cell_fall | 1.1850 | 1.1857 |

## Findings

- level 10%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.0583 times fresh at the median of its grid
- level 20%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.0848 times fresh at the median of its grid
- level 30%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1061 times fresh at the median of its grid
- level 40%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1252 times fresh at the median of its grid
- level 50%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1426 times fresh at the median of its grid
- level 60%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1586 times fresh at the median of its grid
- level 70%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1737 times fresh at the median of its grid
- level 80%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1886 times fresh at the median of its grid
- level 90%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.2030 times fresh at the median of its grid
- level 100%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.2166 times fresh at the median of its grid
