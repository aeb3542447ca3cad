* time-step guard: breakpoints every 1 ns for 60 ns after each clock edge, and
* from 110 to 230 ns after each rise

* The channel benches put their clock edges on whole and half microseconds from 1 us on.
* Every phase edge, code change and strobe falls in these windows at every corner
* (3 td is 45 ns at ss_cold, and the reference timer trips 128 to 196 ns after the
* rise at the corners and crossings). A breakpoint restarts the step at a tenth of
* the gap, so steps there stay near 0.4 ns or shorter. The source drives only its
* own resistor.
* Each bench sets guard_delay before the include: 0 when its clock rises on whole
* microseconds, 500n when it rises on half microseconds, so that the window after
* the rise covers the timer's trip.
vstep tstep 0 pwl(0 0 1000n 0m 1001n 1m 1002n 0m 1003n 1m 1004n 0m 1005n 1m 1006n 0m 1007n 1m
+ 1008n 0m 1009n 1m 1010n 0m 1011n 1m 1012n 0m 1013n 1m 1014n 0m 1015n 1m 1016n 0m 1017n 1m
+ 1018n 0m 1019n 1m 1020n 0m 1021n 1m 1022n 0m 1023n 1m 1024n 0m 1025n 1m 1026n 0m 1027n 1m
+ 1028n 0m 1029n 1m 1030n 0m 1031n 1m 1032n 0m 1033n 1m 1034n 0m 1035n 1m 1036n 0m 1037n 1m
+ 1038n 0m 1039n 1m 1040n 0m 1041n 1m 1042n 0m 1043n 1m 1044n 0m 1045n 1m 1046n 0m 1047n 1m
+ 1048n 0m 1049n 1m 1050n 0m 1051n 1m 1052n 0m 1053n 1m 1054n 0m 1055n 1m 1056n 0m 1057n 1m
+ 1058n 0m 1059n 1m 1060n 0m 1110n 0m 1111n 1m 1112n 0m 1113n 1m 1114n 0m 1115n 1m 1116n 0m
+ 1117n 1m 1118n 0m 1119n 1m 1120n 0m 1121n 1m 1122n 0m 1123n 1m 1124n 0m 1125n 1m 1126n 0m
+ 1127n 1m 1128n 0m 1129n 1m 1130n 0m 1131n 1m 1132n 0m 1133n 1m 1134n 0m 1135n 1m 1136n 0m
+ 1137n 1m 1138n 0m 1139n 1m 1140n 0m 1141n 1m 1142n 0m 1143n 1m 1144n 0m 1145n 1m 1146n 0m
+ 1147n 1m 1148n 0m 1149n 1m 1150n 0m 1151n 1m 1152n 0m 1153n 1m 1154n 0m 1155n 1m 1156n 0m
+ 1157n 1m 1158n 0m 1159n 1m 1160n 0m 1161n 1m 1162n 0m 1163n 1m 1164n 0m 1165n 1m 1166n 0m
+ 1167n 1m 1168n 0m 1169n 1m 1170n 0m 1171n 1m 1172n 0m 1173n 1m 1174n 0m 1175n 1m 1176n 0m
+ 1177n 1m 1178n 0m 1179n 1m 1180n 0m 1181n 1m 1182n 0m 1183n 1m 1184n 0m 1185n 1m 1186n 0m
+ 1187n 1m 1188n 0m 1189n 1m 1190n 0m 1191n 1m 1192n 0m 1193n 1m 1194n 0m 1195n 1m 1196n 0m
+ 1197n 1m 1198n 0m 1199n 1m 1200n 0m 1201n 1m 1202n 0m 1203n 1m 1204n 0m 1205n 1m 1206n 0m
+ 1207n 1m 1208n 0m 1209n 1m 1210n 0m 1211n 1m 1212n 0m 1213n 1m 1214n 0m 1215n 1m 1216n 0m
+ 1217n 1m 1218n 0m 1219n 1m 1220n 0m 1221n 1m 1222n 0m 1223n 1m 1224n 0m 1225n 1m 1226n 0m
+ 1227n 1m 1228n 0m 1229n 1m 1230n 0m 1500n 0m 1501n 1m 1502n 0m 1503n 1m 1504n 0m 1505n 1m
+ 1506n 0m 1507n 1m 1508n 0m 1509n 1m 1510n 0m 1511n 1m 1512n 0m 1513n 1m 1514n 0m 1515n 1m
+ 1516n 0m 1517n 1m 1518n 0m 1519n 1m 1520n 0m 1521n 1m 1522n 0m 1523n 1m 1524n 0m 1525n 1m
+ 1526n 0m 1527n 1m 1528n 0m 1529n 1m 1530n 0m 1531n 1m 1532n 0m 1533n 1m 1534n 0m 1535n 1m
+ 1536n 0m 1537n 1m 1538n 0m 1539n 1m 1540n 0m 1541n 1m 1542n 0m 1543n 1m 1544n 0m 1545n 1m
+ 1546n 0m 1547n 1m 1548n 0m 1549n 1m 1550n 0m 1551n 1m 1552n 0m 1553n 1m 1554n 0m 1555n 1m
+ 1556n 0m 1557n 1m 1558n 0m 1559n 1m 1560n 0m 2000n 0m) r=1000n td={guard_delay}
rstep tstep 0 1k
