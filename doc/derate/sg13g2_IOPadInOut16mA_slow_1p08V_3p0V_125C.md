# Derate table of sg13g2_IOPadInOut16mA at slow_1p08V_3p0V_125C

Stress file stress/example.txt (SHA-256 f73a83c188fbb6243adb8579f13b6e75b3f43642638b2cea9d84d68e65e5f384), fresh unit run 871b9269a110, aged runs 10% b6616c0582fb, 20% bb1ebe0ed142, 30% 792ccfe07546, 40% d456bf994d15, 50% 909779f1feef, 60% b5e5d48b9b97, 70% 25a5f4a3d045, 80% 96c7c110bada, 90% 9379f8c104b9, 100% f6c3a513837c.

A table whose fresh entries all exceed 20 ps carries the ratio aged over fresh at each grid point; any other carries the shift aged less fresh in ns. Interpolate the change and the fresh table bilinearly, as a timing tool interpolates Liberty, and then multiply or add. The minimum, median and maximum below gate nothing.

| level | run | arc | table | kind | minimum | median | maximum | nearest 0.1 ns, 1 pF |
|---|---|---|---|---|---|---|---|---|
| 10 | b6616c0582fb | c2p to pad combinational | cell_rise | ratio | 1.0333 | 1.0385 | 1.0440 | 1.0424 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p to pad combinational | rise_transition | ratio | 1.0140 | 1.0164 | 1.0183 | 1.0144 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p to pad combinational | cell_fall | ratio | 1.0432 | 1.0535 | 1.0610 | 1.0606 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p to pad combinational | fall_transition | ratio | 1.0033 | 1.0092 | 1.0118 | 1.0038 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0332 | 1.0381 | 1.0429 | 1.0426 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0130 | 1.0162 | 1.0182 | 1.0135 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p_en to pad three_state_enable | cell_fall | ratio | 1.0451 | 1.0583 | 1.0682 | 1.0676 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0125 | 1.0128 | 1.0147 | 1.0144 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p_en to pad three_state_disable | cell_rise | ratio | 1.0464 | 1.0468 | 1.0501 | 1.0466 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0098 | 1.0100 | 1.0103 | 1.0100 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p_en to pad three_state_disable | cell_fall | ratio | 1.0487 | 1.0489 | 1.0501 | 1.0489 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0110 | 1.0111 | 1.0112 | 1.0111 at 0.1 ns, 1 pF |
| 10 | b6616c0582fb | pad to p2c combinational | cell_rise | shift | 0.0036 | 0.0146 | 0.0350 | 0.0148 at 0.12 ns, 0.24 pF |
| 10 | b6616c0582fb | pad to p2c combinational | rise_transition | ratio | 1.0084 | 1.0392 | 1.0426 | 1.0426 at 0.12 ns, 0.24 pF |
| 10 | b6616c0582fb | pad to p2c combinational | cell_fall | ratio | 1.0193 | 1.0484 | 1.0702 | 1.0620 at 0.12 ns, 0.24 pF |
| 10 | b6616c0582fb | pad to p2c combinational | fall_transition | ratio | 1.0382 | 1.0462 | 1.0643 | 1.0384 at 0.12 ns, 0.24 pF |
| 20 | bb1ebe0ed142 | c2p to pad combinational | cell_rise | ratio | 1.0483 | 1.0560 | 1.0640 | 1.0619 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p to pad combinational | rise_transition | ratio | 1.0201 | 1.0234 | 1.0260 | 1.0201 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p to pad combinational | cell_fall | ratio | 1.0627 | 1.0777 | 1.0889 | 1.0883 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p to pad combinational | fall_transition | ratio | 1.0045 | 1.0131 | 1.0168 | 1.0054 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0482 | 1.0554 | 1.0626 | 1.0622 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0186 | 1.0232 | 1.0260 | 1.0189 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.0654 | 1.0847 | 1.0992 | 1.0983 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0178 | 1.0183 | 1.0209 | 1.0204 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.0679 | 1.0688 | 1.0731 | 1.0684 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0139 | 1.0144 | 1.0148 | 1.0144 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.0710 | 1.0714 | 1.0730 | 1.0714 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0159 | 1.0160 | 1.0160 | 1.0160 at 0.1 ns, 1 pF |
| 20 | bb1ebe0ed142 | pad to p2c combinational | cell_rise | shift | 0.0051 | 0.0209 | 0.0499 | 0.0212 at 0.12 ns, 0.24 pF |
| 20 | bb1ebe0ed142 | pad to p2c combinational | rise_transition | ratio | 1.0120 | 1.0566 | 1.0613 | 1.0613 at 0.12 ns, 0.24 pF |
| 20 | bb1ebe0ed142 | pad to p2c combinational | cell_fall | ratio | 1.0277 | 1.0698 | 1.1015 | 1.0894 at 0.12 ns, 0.24 pF |
| 20 | bb1ebe0ed142 | pad to p2c combinational | fall_transition | ratio | 1.0548 | 1.0667 | 1.0929 | 1.0551 at 0.12 ns, 0.24 pF |
| 30 | 792ccfe07546 | c2p to pad combinational | cell_rise | ratio | 1.0604 | 1.0702 | 1.0803 | 1.0776 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p to pad combinational | rise_transition | ratio | 1.0249 | 1.0288 | 1.0321 | 1.0249 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p to pad combinational | cell_fall | ratio | 1.0784 | 1.0972 | 1.1113 | 1.1106 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p to pad combinational | fall_transition | ratio | 1.0062 | 1.0161 | 1.0206 | 1.0069 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0602 | 1.0694 | 1.0786 | 1.0781 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0230 | 1.0285 | 1.0320 | 1.0233 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.0818 | 1.1060 | 1.1244 | 1.1233 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0218 | 1.0224 | 1.0259 | 1.0256 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.0856 | 1.0865 | 1.0917 | 1.0864 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0177 | 1.0180 | 1.0188 | 1.0188 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.0889 | 1.0897 | 1.0915 | 1.0897 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0198 | 1.0198 | 1.0199 | 1.0199 at 0.1 ns, 1 pF |
| 30 | 792ccfe07546 | pad to p2c combinational | cell_rise | shift | 0.0063 | 0.0258 | 0.0614 | 0.0263 at 0.12 ns, 0.24 pF |
| 30 | 792ccfe07546 | pad to p2c combinational | rise_transition | ratio | 1.0152 | 1.0701 | 1.0760 | 1.0760 at 0.12 ns, 0.24 pF |
| 30 | 792ccfe07546 | pad to p2c combinational | cell_fall | ratio | 1.0345 | 1.0872 | 1.1268 | 1.1116 at 0.12 ns, 0.24 pF |
| 30 | 792ccfe07546 | pad to p2c combinational | fall_transition | ratio | 1.0681 | 1.0832 | 1.1160 | 1.0685 at 0.12 ns, 0.24 pF |
| 40 | d456bf994d15 | c2p to pad combinational | cell_rise | ratio | 1.0711 | 1.0829 | 1.0948 | 1.0918 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p to pad combinational | rise_transition | ratio | 1.0289 | 1.0334 | 1.0372 | 1.0289 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p to pad combinational | cell_fall | ratio | 1.0923 | 1.1145 | 1.1313 | 1.1306 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p to pad combinational | fall_transition | ratio | 1.0070 | 1.0187 | 1.0238 | 1.0083 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0709 | 1.0819 | 1.0930 | 1.0923 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0266 | 1.0331 | 1.0372 | 1.0272 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.0964 | 1.1251 | 1.1468 | 1.1455 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0253 | 1.0260 | 1.0299 | 1.0292 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1014 | 1.1027 | 1.1083 | 1.1024 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0200 | 1.0209 | 1.0213 | 1.0213 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1051 | 1.1061 | 1.1079 | 1.1061 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0232 | 1.0233 | 1.0234 | 1.0234 at 0.1 ns, 1 pF |
| 40 | d456bf994d15 | pad to p2c combinational | cell_rise | shift | 0.0073 | 0.0300 | 0.0713 | 0.0306 at 0.12 ns, 0.24 pF |
| 40 | d456bf994d15 | pad to p2c combinational | rise_transition | ratio | 1.0175 | 1.0818 | 1.0886 | 1.0886 at 0.12 ns, 0.24 pF |
| 40 | d456bf994d15 | pad to p2c combinational | cell_fall | ratio | 1.0403 | 1.1020 | 1.1486 | 1.1307 at 0.12 ns, 0.24 pF |
| 40 | d456bf994d15 | pad to p2c combinational | fall_transition | ratio | 1.0796 | 1.0974 | 1.1359 | 1.0800 at 0.12 ns, 0.24 pF |
| 50 | 909779f1feef | c2p to pad combinational | cell_rise | ratio | 1.0809 | 1.0945 | 1.1081 | 1.1047 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p to pad combinational | rise_transition | ratio | 1.0324 | 1.0375 | 1.0418 | 1.0326 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p to pad combinational | cell_fall | ratio | 1.1050 | 1.1304 | 1.1498 | 1.1489 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p to pad combinational | fall_transition | ratio | 1.0082 | 1.0210 | 1.0267 | 1.0093 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0805 | 1.0933 | 1.1062 | 1.1054 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0300 | 1.0372 | 1.0417 | 1.0306 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1097 | 1.1425 | 1.1673 | 1.1659 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0284 | 1.0292 | 1.0339 | 1.0334 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1163 | 1.1175 | 1.1239 | 1.1171 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0224 | 1.0232 | 1.0241 | 1.0227 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1199 | 1.1211 | 1.1230 | 1.1211 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0262 | 1.0264 | 1.0265 | 1.0264 at 0.1 ns, 1 pF |
| 50 | 909779f1feef | pad to p2c combinational | cell_rise | shift | 0.0082 | 0.0338 | 0.0801 | 0.0346 at 0.12 ns, 0.24 pF |
| 50 | 909779f1feef | pad to p2c combinational | rise_transition | ratio | 1.0203 | 1.0923 | 1.1002 | 1.1002 at 0.12 ns, 0.24 pF |
| 50 | 909779f1feef | pad to p2c combinational | cell_fall | ratio | 1.0456 | 1.1155 | 1.1685 | 1.1480 at 0.12 ns, 0.24 pF |
| 50 | 909779f1feef | pad to p2c combinational | fall_transition | ratio | 1.0898 | 1.1102 | 1.1539 | 1.0902 at 0.12 ns, 0.24 pF |
| 60 | b5e5d48b9b97 | c2p to pad combinational | cell_rise | ratio | 1.0899 | 1.1053 | 1.1204 | 1.1167 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p to pad combinational | rise_transition | ratio | 1.0357 | 1.0413 | 1.0460 | 1.0357 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p to pad combinational | cell_fall | ratio | 1.1166 | 1.1450 | 1.1669 | 1.1657 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p to pad combinational | fall_transition | ratio | 1.0089 | 1.0231 | 1.0293 | 1.0103 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0895 | 1.1039 | 1.1183 | 1.1175 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0330 | 1.0409 | 1.0460 | 1.0335 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1219 | 1.1585 | 1.1862 | 1.1846 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0311 | 1.0321 | 1.0371 | 1.0363 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1299 | 1.1314 | 1.1380 | 1.1311 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0251 | 1.0256 | 1.0261 | 1.0261 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1335 | 1.1347 | 1.1368 | 1.1350 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0291 | 1.0292 | 1.0293 | 1.0292 at 0.1 ns, 1 pF |
| 60 | b5e5d48b9b97 | pad to p2c combinational | cell_rise | shift | 0.0090 | 0.0372 | 0.0880 | 0.0382 at 0.12 ns, 0.24 pF |
| 60 | b5e5d48b9b97 | pad to p2c combinational | rise_transition | ratio | 1.0226 | 1.1020 | 1.1106 | 1.1106 at 0.12 ns, 0.24 pF |
| 60 | b5e5d48b9b97 | pad to p2c combinational | cell_fall | ratio | 1.0505 | 1.1282 | 1.1872 | 1.1643 at 0.12 ns, 0.24 pF |
| 60 | b5e5d48b9b97 | pad to p2c combinational | fall_transition | ratio | 1.0993 | 1.1221 | 1.1709 | 1.0998 at 0.12 ns, 0.24 pF |
| 70 | 25a5f4a3d045 | c2p to pad combinational | cell_rise | ratio | 1.0984 | 1.1154 | 1.1321 | 1.1281 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p to pad combinational | rise_transition | ratio | 1.0385 | 1.0447 | 1.0498 | 1.0386 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p to pad combinational | cell_fall | ratio | 1.1276 | 1.1587 | 1.1827 | 1.1816 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p to pad combinational | fall_transition | ratio | 1.0097 | 1.0249 | 1.0317 | 1.0110 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.0979 | 1.1139 | 1.1299 | 1.1290 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0359 | 1.0443 | 1.0498 | 1.0362 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1334 | 1.1736 | 1.2041 | 1.2023 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0336 | 1.0347 | 1.0401 | 1.0397 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1430 | 1.1447 | 1.1515 | 1.1445 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0270 | 1.0277 | 1.0283 | 1.0283 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1464 | 1.1476 | 1.1498 | 1.1481 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0316 | 1.0317 | 1.0318 | 1.0316 at 0.1 ns, 1 pF |
| 70 | 25a5f4a3d045 | pad to p2c combinational | cell_rise | shift | 0.0098 | 0.0405 | 0.0953 | 0.0415 at 0.12 ns, 0.24 pF |
| 70 | 25a5f4a3d045 | pad to p2c combinational | rise_transition | ratio | 1.0247 | 1.1108 | 1.1204 | 1.1204 at 0.12 ns, 0.24 pF |
| 70 | 25a5f4a3d045 | pad to p2c combinational | cell_fall | ratio | 1.0551 | 1.1399 | 1.2044 | 1.1794 at 0.12 ns, 0.24 pF |
| 70 | 25a5f4a3d045 | pad to p2c combinational | fall_transition | ratio | 1.1082 | 1.1332 | 1.1867 | 1.1086 at 0.12 ns, 0.24 pF |
| 80 | 96c7c110bada | c2p to pad combinational | cell_rise | ratio | 1.1067 | 1.1255 | 1.1435 | 1.1394 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p to pad combinational | rise_transition | ratio | 1.0414 | 1.0480 | 1.0535 | 1.0414 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p to pad combinational | cell_fall | ratio | 1.1384 | 1.1724 | 1.1986 | 1.1974 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p to pad combinational | fall_transition | ratio | 1.0106 | 1.0268 | 1.0340 | 1.0117 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p_en to pad three_state_enable | cell_rise | ratio | 1.1062 | 1.1238 | 1.1414 | 1.1403 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0386 | 1.0476 | 1.0534 | 1.0390 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1447 | 1.1885 | 1.2217 | 1.2199 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0361 | 1.0372 | 1.0430 | 1.0427 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1561 | 1.1579 | 1.1650 | 1.1576 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0290 | 1.0300 | 1.0307 | 1.0307 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1591 | 1.1605 | 1.1627 | 1.1611 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0341 | 1.0342 | 1.0343 | 1.0343 at 0.1 ns, 1 pF |
| 80 | 96c7c110bada | pad to p2c combinational | cell_rise | shift | 0.0105 | 0.0436 | 0.1023 | 0.0447 at 0.12 ns, 0.24 pF |
| 80 | 96c7c110bada | pad to p2c combinational | rise_transition | ratio | 1.0267 | 1.1194 | 1.1297 | 1.1297 at 0.12 ns, 0.24 pF |
| 80 | 96c7c110bada | pad to p2c combinational | cell_fall | ratio | 1.0594 | 1.1512 | 1.2211 | 1.1938 at 0.12 ns, 0.24 pF |
| 80 | 96c7c110bada | pad to p2c combinational | fall_transition | ratio | 1.1166 | 1.1438 | 1.2018 | 1.1171 at 0.12 ns, 0.24 pF |
| 90 | 9379f8c104b9 | c2p to pad combinational | cell_rise | ratio | 1.1147 | 1.1353 | 1.1547 | 1.1504 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p to pad combinational | rise_transition | ratio | 1.0440 | 1.0511 | 1.0570 | 1.0440 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p to pad combinational | cell_fall | ratio | 1.1487 | 1.1856 | 1.2140 | 1.2126 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p to pad combinational | fall_transition | ratio | 1.0112 | 1.0285 | 1.0361 | 1.0130 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p_en to pad three_state_enable | cell_rise | ratio | 1.1142 | 1.1334 | 1.1525 | 1.1514 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0412 | 1.0507 | 1.0569 | 1.0413 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1556 | 1.2028 | 1.2387 | 1.2368 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0383 | 1.0396 | 1.0458 | 1.0454 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1688 | 1.1707 | 1.1779 | 1.1702 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0312 | 1.0319 | 1.0325 | 1.0325 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1714 | 1.1731 | 1.1751 | 1.1737 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0366 | 1.0366 | 1.0367 | 1.0367 at 0.1 ns, 1 pF |
| 90 | 9379f8c104b9 | pad to p2c combinational | cell_rise | shift | 0.0112 | 0.0464 | 0.1089 | 0.0478 at 0.12 ns, 0.24 pF |
| 90 | 9379f8c104b9 | pad to p2c combinational | rise_transition | ratio | 1.0284 | 1.1275 | 1.1386 | 1.1386 at 0.12 ns, 0.24 pF |
| 90 | 9379f8c104b9 | pad to p2c combinational | cell_fall | ratio | 1.0636 | 1.1619 | 1.2369 | 1.2076 at 0.12 ns, 0.24 pF |
| 90 | 9379f8c104b9 | pad to p2c combinational | fall_transition | ratio | 1.1247 | 1.1540 | 1.2161 | 1.1252 at 0.12 ns, 0.24 pF |
| 100 | f6c3a513837c | c2p to pad combinational | cell_rise | ratio | 1.1223 | 1.1445 | 1.1652 | 1.1609 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p to pad combinational | rise_transition | ratio | 1.0467 | 1.0540 | 1.0602 | 1.0468 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p to pad combinational | cell_fall | ratio | 1.1585 | 1.1980 | 1.2286 | 1.2271 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p to pad combinational | fall_transition | ratio | 1.0113 | 1.0300 | 1.0381 | 1.0137 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p_en to pad three_state_enable | cell_rise | ratio | 1.1217 | 1.1424 | 1.1631 | 1.1619 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p_en to pad three_state_enable | rise_transition | ratio | 1.0434 | 1.0536 | 1.0602 | 1.0439 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p_en to pad three_state_enable | cell_fall | ratio | 1.1659 | 1.2164 | 1.2549 | 1.2528 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p_en to pad three_state_enable | fall_transition | ratio | 1.0405 | 1.0417 | 1.0483 | 1.0480 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p_en to pad three_state_disable | cell_rise | ratio | 1.1807 | 1.1829 | 1.1902 | 1.1822 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p_en to pad three_state_disable | rise_transition | ratio | 1.0327 | 1.0335 | 1.0343 | 1.0343 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p_en to pad three_state_disable | cell_fall | ratio | 1.1831 | 1.1850 | 1.1869 | 1.1857 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | c2p_en to pad three_state_disable | fall_transition | ratio | 1.0388 | 1.0389 | 1.0389 | 1.0389 at 0.1 ns, 1 pF |
| 100 | f6c3a513837c | pad to p2c combinational | cell_rise | shift | 0.0119 | 0.0491 | 0.1151 | 0.0507 at 0.12 ns, 0.24 pF |
| 100 | f6c3a513837c | pad to p2c combinational | rise_transition | ratio | 1.0301 | 1.1355 | 1.1472 | 1.1472 at 0.12 ns, 0.24 pF |
| 100 | f6c3a513837c | pad to p2c combinational | cell_fall | ratio | 1.0676 | 1.1723 | 1.2522 | 1.2209 at 0.12 ns, 0.24 pF |
| 100 | f6c3a513837c | pad to p2c combinational | fall_transition | ratio | 1.1323 | 1.1637 | 1.2300 | 1.1328 at 0.12 ns, 0.24 pF |

## Playback at the aged units' unseen points

- PASS playback of the level 10% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise -2.19% (-0.82 ps) at 1.9114 ns, 0.1755 pF, 0.41 of the 5% or 2 ps bound
- PASS playback of the level 20% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise -1.74% (-0.83 ps) at 1.9114 ns, 0.1755 pF, 0.35 of the 5% or 2 ps bound
- PASS playback of the level 30% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise -1.51% (-0.83 ps) at 1.9114 ns, 0.1755 pF, 0.30 of the 5% or 2 ps bound
- PASS playback of the level 40% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise -1.35% (-0.83 ps) at 1.9114 ns, 0.1755 pF, 0.27 of the 5% or 2 ps bound
- PASS playback of the level 50% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise -1.23% (-0.83 ps) at 1.9114 ns, 0.1755 pF, 0.25 of the 5% or 2 ps bound
- PASS playback of the level 60% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise -1.15% (-0.83 ps) at 1.9114 ns, 0.1755 pF, 0.23 of the 5% or 2 ps bound
- PASS playback of the level 70% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise -1.07% (-0.83 ps) at 1.9114 ns, 0.1755 pF, 0.21 of the 5% or 2 ps bound
- PASS playback of the level 80% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise -1.02% (-0.83 ps) at 1.9114 ns, 0.1755 pF, 0.20 of the 5% or 2 ps bound
- PASS playback of the level 90% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise +1.05% (-0.83 ps) at 2.6673 ns, 0.1701 pF, 0.21 of the 5% or 2 ps bound
- PASS playback of the level 100% derate table on the fresh tables at 64 unseen points: worst pad to p2c combinational cell_rise +1.12% (-0.83 ps) at 2.6673 ns, 0.1701 pF, 0.22 of the 5% or 2 ps bound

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
| 10 | c2p to pad combinational | cell_fall | 1.0535 | 1.0606 |
| 10 | c2p_en to pad three_state_enable | cell_rise | 1.0381 | 1.0426 |
| 10 | c2p_en to pad three_state_enable | cell_fall | 1.0583 | 1.0676 |
| 10 | c2p_en to pad three_state_disable | cell_rise | 1.0468 | 1.0466 |
| 10 | c2p_en to pad three_state_disable | cell_fall | 1.0489 | 1.0489 |
| 10 | pad to p2c combinational | cell_fall | 1.0484 | 1.0620 |
| 20 | c2p to pad combinational | cell_rise | 1.0560 | 1.0619 |
| 20 | c2p to pad combinational | cell_fall | 1.0777 | 1.0883 |
| 20 | c2p_en to pad three_state_enable | cell_rise | 1.0554 | 1.0622 |
| 20 | c2p_en to pad three_state_enable | cell_fall | 1.0847 | 1.0983 |
| 20 | c2p_en to pad three_state_disable | cell_rise | 1.0688 | 1.0684 |
| 20 | c2p_en to pad three_state_disable | cell_fall | 1.0714 | 1.0714 |
| 20 | pad to p2c combinational | cell_fall | 1.0698 | 1.0894 |
| 30 | c2p to pad combinational | cell_rise | 1.0702 | 1.0776 |
| 30 | c2p to pad combinational | cell_fall | 1.0972 | 1.1106 |
| 30 | c2p_en to pad three_state_enable | cell_rise | 1.0694 | 1.0781 |
| 30 | c2p_en to pad three_state_enable | cell_fall | 1.1060 | 1.1233 |
| 30 | c2p_en to pad three_state_disable | cell_rise | 1.0865 | 1.0864 |
| 30 | c2p_en to pad three_state_disable | cell_fall | 1.0897 | 1.0897 |
| 30 | pad to p2c combinational | cell_fall | 1.0872 | 1.1116 |
| 40 | c2p to pad combinational | cell_rise | 1.0829 | 1.0918 |
| 40 | c2p to pad combinational | cell_fall | 1.1145 | 1.1306 |
| 40 | c2p_en to pad three_state_enable | cell_rise | 1.0819 | 1.0923 |
| 40 | c2p_en to pad three_state_enable | cell_fall | 1.1251 | 1.1455 |
| 40 | c2p_en to pad three_state_disable | cell_rise | 1.1027 | 1.1024 |
| 40 | c2p_en to pad three_state_disable | cell_fall | 1.1061 | 1.1061 |
| 40 | pad to p2c combinational | cell_fall | 1.1020 | 1.1307 |
| 50 | c2p to pad combinational | cell_rise | 1.0945 | 1.1047 |
| 50 | c2p to pad combinational | cell_fall | 1.1304 | 1.1489 |
| 50 | c2p_en to pad three_state_enable | cell_rise | 1.0933 | 1.1054 |
| 50 | c2p_en to pad three_state_enable | cell_fall | 1.1425 | 1.1659 |
| 50 | c2p_en to pad three_state_disable | cell_rise | 1.1175 | 1.1171 |
| 50 | c2p_en to pad three_state_disable | cell_fall | 1.1211 | 1.1211 |
| 50 | pad to p2c combinational | cell_fall | 1.1155 | 1.1480 |
| 60 | c2p to pad combinational | cell_rise | 1.1053 | 1.1167 |
| 60 | c2p to pad combinational | cell_fall | 1.1450 | 1.1657 |
| 60 | c2p_en to pad three_state_enable | cell_rise | 1.1039 | 1.1175 |
| 60 | c2p_en to pad three_state_enable | cell_fall | 1.1585 | 1.1846 |
| 60 | c2p_en to pad three_state_disable | cell_rise | 1.1314 | 1.1311 |
| 60 | c2p_en to pad three_state_disable | cell_fall | 1.1347 | 1.1350 |
| 60 | pad to p2c combinational | cell_fall | 1.1282 | 1.1643 |
| 70 | c2p to pad combinational | cell_rise | 1.1154 | 1.1281 |
| 70 | c2p to pad combinational | cell_fall | 1.1587 | 1.1816 |
| 70 | c2p_en to pad three_state_enable | cell_rise | 1.1139 | 1.1290 |
| 70 | c2p_en to pad three_state_enable | cell_fall | 1.1736 | 1.2023 |
| 70 | c2p_en to pad three_state_disable | cell_rise | 1.1447 | 1.1445 |
| 70 | c2p_en to pad three_state_disable | cell_fall | 1.1476 | 1.1481 |
| 70 | pad to p2c combinational | cell_fall | 1.1399 | 1.1794 |
| 80 | c2p to pad combinational | cell_rise | 1.1255 | 1.1394 |
| 80 | c2p to pad combinational | cell_fall | 1.1724 | 1.1974 |
| 80 | c2p_en to pad three_state_enable | cell_rise | 1.1238 | 1.1403 |
| 80 | c2p_en to pad three_state_enable | cell_fall | 1.1885 | 1.2199 |
| 80 | c2p_en to pad three_state_disable | cell_rise | 1.1579 | 1.1576 |
| 80 | c2p_en to pad three_state_disable | cell_fall | 1.1605 | 1.1611 |
| 80 | pad to p2c combinational | cell_fall | 1.1512 | 1.1938 |
| 90 | c2p to pad combinational | cell_rise | 1.1353 | 1.1504 |
| 90 | c2p to pad combinational | cell_fall | 1.1856 | 1.2126 |
| 90 | c2p_en to pad three_state_enable | cell_rise | 1.1334 | 1.1514 |
| 90 | c2p_en to pad three_state_enable | cell_fall | 1.2028 | 1.2368 |
| 90 | c2p_en to pad three_state_disable | cell_rise | 1.1707 | 1.1702 |
| 90 | c2p_en to pad three_state_disable | cell_fall | 1.1731 | 1.1737 |
| 90 | pad to p2c combinational | cell_fall | 1.1619 | 1.2076 |
| 100 | c2p to pad combinational | cell_rise | 1.1445 | 1.1609 |
| 100 | c2p to pad combinational | cell_fall | 1.1980 | 1.2271 |
| 100 | c2p_en to pad three_state_enable | cell_rise | 1.1424 | 1.1619 |
| 100 | c2p_en to pad three_state_enable | cell_fall | 1.2164 | 1.2528 |
| 100 | c2p_en to pad three_state_disable | cell_rise | 1.1829 | 1.1822 |
| 100 | c2p_en to pad three_state_disable | cell_fall | 1.1850 | 1.1857 |
| 100 | pad to p2c combinational | cell_fall | 1.1723 | 1.2209 |

## Findings

- level 10%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.0583 times fresh at the median of its grid
- level 20%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.0847 times fresh at the median of its grid
- level 30%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1060 times fresh at the median of its grid
- level 40%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1251 times fresh at the median of its grid
- level 50%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1425 times fresh at the median of its grid
- level 60%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1585 times fresh at the median of its grid
- level 70%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1736 times fresh at the median of its grid
- level 80%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.1885 times fresh at the median of its grid
- level 90%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.2028 times fresh at the median of its grid
- level 100%: the delay that grew most is c2p_en to pad three_state_enable cell_fall, 1.2164 times fresh at the median of its grid
