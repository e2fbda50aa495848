* Generated file, do not edit. Regenerate it with:
*   python3 -m easylight.prbs pwl --pattern prbs7 --bits 264 --ui 100e-12 --edge 25e-12 --delay 110e-6 --out benches/prbs7_burst.inc
* prbs7, 264 bits, ui 1e-10 s, edge 2.5e-11 s (0-100 %), delay 0.00011 s
* node pat is -0.5 V for bit 0 and 0.5 V for bit 1

.subckt prbs7_pattern pat
Vpat pat 0 PWL(
+ 0 0.5  0.0001100006875 0.5  0.0001100007125 -0.5  0.0001100012875 -0.5
+ 0.0001100013125 0.5  0.0001100013875 0.5  0.0001100014125 -0.5  0.0001100018875 -0.5
+ 0.0001100019125 0.5  0.0001100020875 0.5  0.0001100021125 -0.5  0.0001100024875 -0.5
+ 0.0001100025125 0.5  0.0001100025875 0.5  0.0001100026125 -0.5  0.0001100026875 -0.5
+ 0.0001100027125 0.5  0.0001100027875 0.5  0.0001100028125 -0.5  0.0001100030875 -0.5
+ 0.0001100031125 0.5  0.0001100034875 0.5  0.0001100035125 -0.5  0.0001100036875 -0.5
+ 0.0001100037125 0.5  0.0001100037875 0.5  0.0001100038125 -0.5  0.0001100040875 -0.5
+ 0.0001100041125 0.5  0.0001100041875 0.5  0.0001100042125 -0.5  0.0001100042875 -0.5
+ 0.0001100043125 0.5  0.0001100044875 0.5  0.0001100045125 -0.5  0.0001100046875 -0.5
+ 0.0001100047125 0.5  0.0001100049875 0.5  0.0001100050125 -0.5  0.0001100050875 -0.5
+ 0.0001100051125 0.5  0.0001100051875 0.5  0.0001100052125 -0.5  0.0001100052875 -0.5
+ 0.0001100053125 0.5  0.0001100053875 0.5  0.0001100054125 -0.5  0.0001100055875 -0.5
+ 0.0001100056125 0.5  0.0001100060875 0.5  0.0001100061125 -0.5  0.0001100061875 -0.5
+ 0.0001100062125 0.5  0.0001100062875 0.5  0.0001100063125 -0.5  0.0001100066875 -0.5
+ 0.0001100067125 0.5  0.0001100069875 0.5  0.0001100070125 -0.5  0.0001100072875 -0.5
+ 0.0001100073125 0.5  0.0001100073875 0.5  0.0001100074125 -0.5  0.0001100075875 -0.5
+ 0.0001100076125 0.5  0.0001100076875 0.5  0.0001100077125 -0.5  0.0001100078875 -0.5
+ 0.0001100079125 0.5  0.0001100080875 0.5  0.0001100081125 -0.5  0.0001100081875 -0.5
+ 0.0001100082125 0.5  0.0001100083875 0.5  0.0001100084125 -0.5  0.0001100084875 -0.5
+ 0.0001100085125 0.5  0.0001100085875 0.5  0.0001100086125 -0.5  0.0001100086875 -0.5
+ 0.0001100087125 0.5  0.0001100088875 0.5  0.0001100089125 -0.5  0.0001100089875 -0.5
+ 0.0001100090125 0.5  0.0001100093875 0.5  0.0001100094125 -0.5  0.0001100094875 -0.5
+ 0.0001100095125 0.5  0.0001100096875 0.5  0.0001100097125 -0.5  0.0001100099875 -0.5
+ 0.0001100100125 0.5  0.0001100101875 0.5  0.0001100102125 -0.5  0.0001100102875 -0.5
+ 0.0001100103125 0.5  0.0001100103875 0.5  0.0001100104125 -0.5  0.0001100105875 -0.5
+ 0.0001100106125 0.5  0.0001100106875 0.5  0.0001100107125 -0.5  0.0001100107875 -0.5
+ 0.0001100108125 0.5  0.0001100110875 0.5  0.0001100111125 -0.5  0.0001100111875 -0.5
+ 0.0001100112125 0.5  0.0001100114875 0.5  0.0001100115125 -0.5  0.0001100116875 -0.5
+ 0.0001100117125 0.5  0.0001100118875 0.5  0.0001100119125 -0.5  0.0001100120875 -0.5
+ 0.0001100121125 0.5  0.0001100121875 0.5  0.0001100122125 -0.5  0.0001100122875 -0.5
+ 0.0001100123125 0.5  0.0001100123875 0.5  0.0001100124125 -0.5  0.0001100124875 -0.5
+ 0.0001100125125 0.5  0.0001100125875 0.5  0.0001100126125 -0.5  0.0001100126875 -0.5
+ 0.0001100127125 0.5  0.0001100133875 0.5  0.0001100134125 -0.5  0.0001100139875 -0.5
+ 0.0001100140125 0.5  0.0001100140875 0.5  0.0001100141125 -0.5  0.0001100145875 -0.5
+ 0.0001100146125 0.5  0.0001100147875 0.5  0.0001100148125 -0.5  0.0001100151875 -0.5
+ 0.0001100152125 0.5  0.0001100152875 0.5  0.0001100153125 -0.5  0.0001100153875 -0.5
+ 0.0001100154125 0.5  0.0001100154875 0.5  0.0001100155125 -0.5  0.0001100157875 -0.5
+ 0.0001100158125 0.5  0.0001100161875 0.5  0.0001100162125 -0.5  0.0001100163875 -0.5
+ 0.0001100164125 0.5  0.0001100164875 0.5  0.0001100165125 -0.5  0.0001100167875 -0.5
+ 0.0001100168125 0.5  0.0001100168875 0.5  0.0001100169125 -0.5  0.0001100169875 -0.5
+ 0.0001100170125 0.5  0.0001100171875 0.5  0.0001100172125 -0.5  0.0001100173875 -0.5
+ 0.0001100174125 0.5  0.0001100176875 0.5  0.0001100177125 -0.5  0.0001100177875 -0.5
+ 0.0001100178125 0.5  0.0001100178875 0.5  0.0001100179125 -0.5  0.0001100179875 -0.5
+ 0.0001100180125 0.5  0.0001100180875 0.5  0.0001100181125 -0.5  0.0001100182875 -0.5
+ 0.0001100183125 0.5  0.0001100187875 0.5  0.0001100188125 -0.5  0.0001100188875 -0.5
+ 0.0001100189125 0.5  0.0001100189875 0.5  0.0001100190125 -0.5  0.0001100193875 -0.5
+ 0.0001100194125 0.5  0.0001100196875 0.5  0.0001100197125 -0.5  0.0001100199875 -0.5
+ 0.0001100200125 0.5  0.0001100200875 0.5  0.0001100201125 -0.5  0.0001100202875 -0.5
+ 0.0001100203125 0.5  0.0001100203875 0.5  0.0001100204125 -0.5  0.0001100205875 -0.5
+ 0.0001100206125 0.5  0.0001100207875 0.5  0.0001100208125 -0.5  0.0001100208875 -0.5
+ 0.0001100209125 0.5  0.0001100210875 0.5  0.0001100211125 -0.5  0.0001100211875 -0.5
+ 0.0001100212125 0.5  0.0001100212875 0.5  0.0001100213125 -0.5  0.0001100213875 -0.5
+ 0.0001100214125 0.5  0.0001100215875 0.5  0.0001100216125 -0.5  0.0001100216875 -0.5
+ 0.0001100217125 0.5  0.0001100220875 0.5  0.0001100221125 -0.5  0.0001100221875 -0.5
+ 0.0001100222125 0.5  0.0001100223875 0.5  0.0001100224125 -0.5  0.0001100226875 -0.5
+ 0.0001100227125 0.5  0.0001100228875 0.5  0.0001100229125 -0.5  0.0001100229875 -0.5
+ 0.0001100230125 0.5  0.0001100230875 0.5  0.0001100231125 -0.5  0.0001100232875 -0.5
+ 0.0001100233125 0.5  0.0001100233875 0.5  0.0001100234125 -0.5  0.0001100234875 -0.5
+ 0.0001100235125 0.5  0.0001100237875 0.5  0.0001100238125 -0.5  0.0001100238875 -0.5
+ 0.0001100239125 0.5  0.0001100241875 0.5  0.0001100242125 -0.5  0.0001100243875 -0.5
+ 0.0001100244125 0.5  0.0001100245875 0.5  0.0001100246125 -0.5  0.0001100247875 -0.5
+ 0.0001100248125 0.5  0.0001100248875 0.5  0.0001100249125 -0.5  0.0001100249875 -0.5
+ 0.0001100250125 0.5  0.0001100250875 0.5  0.0001100251125 -0.5  0.0001100251875 -0.5
+ 0.0001100252125 0.5  0.0001100252875 0.5  0.0001100253125 -0.5  0.0001100253875 -0.5
+ 0.0001100254125 0.5  0.0001100260875 0.5  0.0001100261125 -0.5
+ )
.ends prbs7_pattern
