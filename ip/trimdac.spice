.subckt trimdac t0 t1 t2 t3 t4 t5 injp injn vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss

* bit levels
xlevel0 t0 low0 high0 vref vss trimdac_level
xlevel1 t1 low1 high1 vref vss trimdac_level
xlevel2 t2 low2 high2 vref vss trimdac_level
xlevel3 t3 low3 high3 vref vss trimdac_level
xlevel4 t4 low4 high4 vref vss trimdac_level
xlevel5 t5 low5 high5 vref vss trimdac_level

* bottom plates, injp side
* a set bit holds its injp plate at vref in p1 and at vss in p2, so it draws charge from injp
xplatep0 platep0 high0 low0 p1 p1b p2 p2b vdd vss trimdac_plate
xplatep1 platep1 high1 low1 p1 p1b p2 p2b vdd vss trimdac_plate
xplatep2 platep2 high2 low2 p1 p1b p2 p2b vdd vss trimdac_plate
xplatep3 platep3 high3 low3 p1 p1b p2 p2b vdd vss trimdac_plate
xplatep4 platep4 high4 low4 p1 p1b p2 p2b vdd vss trimdac_plate
xplatep5 platep5 high5 low5 p1 p1b p2 p2b vdd vss trimdac_plate

* bottom plates, injn side
xplaten0 platen0 low0 high0 p1 p1b p2 p2b vdd vss trimdac_plate
xplaten1 platen1 low1 high1 p1 p1b p2 p2b vdd vss trimdac_plate
xplaten2 platen2 low2 high2 p1 p1b p2 p2b vdd vss trimdac_plate
xplaten3 platen3 low3 high3 p1 p1b p2 p2b vdd vss trimdac_plate
xplaten4 platen4 low4 high4 p1 p1b p2 p2b vdd vss trimdac_plate
xplaten5 platen5 low5 high5 p1 p1b p2 p2b vdd vss trimdac_plate

* injp array
xup0 bridgep platep0 vss trimdac_unit
xup1a bridgep platep1 vss trimdac_unit
xup1b bridgep platep1 vss trimdac_unit
xup2a bridgep platep2 vss trimdac_unit
xup2b bridgep platep2 vss trimdac_unit
xup2c bridgep platep2 vss trimdac_unit
xup2d bridgep platep2 vss trimdac_unit
xupt bridgep vss vss trimdac_unit
xup3 mainp platep3 vss trimdac_unit
xup4a mainp platep4 vss trimdac_unit
xup4b mainp platep4 vss trimdac_unit
xup5a mainp platep5 vss trimdac_unit
xup5b mainp platep5 vss trimdac_unit
xup5c mainp platep5 vss trimdac_unit
xup5d mainp platep5 vss trimdac_unit
* bridge
* sized as (8 cells + 1.95 fF of bridge node) / 7, the node parasitic found from the 31 to 32 step
* at tt (dnl 1.003), and its top plate faces the floating node
xcbp bridgep mainp cap_cmim w=3.46u l=3.46u   $ 18.5 fF with the perimeter
xcbpb mainp vss cparasitic c=0.13f      $ bottom plate, 0.7 % of the bridge
xcwbp bridgep vss cparasitic c=2.4f      $ top-plate wiring of nine cells and the reset switch
xcwmp mainp vss cparasitic c=4.8f        $ top-plate wiring of the main section

* injn array
xun0 bridgen platen0 vss trimdac_unit
xun1a bridgen platen1 vss trimdac_unit
xun1b bridgen platen1 vss trimdac_unit
xun2a bridgen platen2 vss trimdac_unit
xun2b bridgen platen2 vss trimdac_unit
xun2c bridgen platen2 vss trimdac_unit
xun2d bridgen platen2 vss trimdac_unit
xunt bridgen vss vss trimdac_unit
xun3 mainn platen3 vss trimdac_unit
xun4a mainn platen4 vss trimdac_unit
xun4b mainn platen4 vss trimdac_unit
xun5a mainn platen5 vss trimdac_unit
xun5b mainn platen5 vss trimdac_unit
xun5c mainn platen5 vss trimdac_unit
xun5d mainn platen5 vss trimdac_unit
xcbn bridgen mainn cap_cmim w=3.46u l=3.46u   $ as xcbp
xcbnb mainn vss cparasitic c=0.13f      $ as xcbpb
xcwbn bridgen vss cparasitic c=2.4f      $ as xcwbp
xcwmn mainn vss cparasitic c=4.8f        $ as xcwmp

* top plates
xmtopp1 mainp p1e vcmi vss sg13_lv_nmos w=0.72u l=0.13u ng=3   $ node at 0.2 V, 0.9 V of overdrive
xmtopp2 mainp p2e injp vss sg13_lv_nmos w=0.72u l=0.13u ng=3   $ as xmtopp1
xmtopn1 mainn p1e vcmi vss sg13_lv_nmos w=0.72u l=0.13u ng=3   $ as xmtopp1
xmtopn2 mainn p2e injn vss sg13_lv_nmos w=0.72u l=0.13u ng=3   $ as xmtopp1

* bridge reset
* the bridge node swings by 0.46 V at codes 31 and 32, so it is reset to vref and opens on the
* early phase together with the top plates
xresetp bridgep vref p1e p1eb vdd vss trimdac_tg
xresetn bridgen vref p1e p1eb vdd vss trimdac_tg

.ends trimdac


.subckt trimdac_unit top bottom vss
xc top bottom cap_cmim w=3.17u l=3.17u   $ 15.6 fF with the perimeter, one eighth of it is the lsb at 0.6 V
xcb bottom vss cparasitic c=0.11f     $ bottom plate, 0.7 % of the cell
.ends trimdac_unit


.subckt trimdac_level t low high vref vss
* low is vref for a clear bit, high is vref for a set bit
xmnlow low t vss vss sg13_lv_nmos w=1.2u l=0.5u ng=3        $ static, sinks the plate charge of bit 5
xmplow low t vref vref sg13_lv_pmos w=4.8u l=0.5u ng=3        $ 0.6 V of gate drive at most, long for a lower threshold
xmnhigh high low vss vss sg13_lv_nmos w=2.4u l=0.5u ng=3      $ gate swings to vref only
xmphigh high low vref vref sg13_lv_pmos w=4.8u l=0.5u ng=3      $ as xmplow
.ends trimdac_level


.subckt trimdac_plate plate first second p1 p1b p2 p2b vdd vss
xfirst plate first p1 p1b vdd vss trimdac_tg
xsecond plate second p2 p2b vdd vss trimdac_tg
.ends trimdac_plate


.subckt trimdac_tg a b on off vdd vss
xmn a on b vss sg13_lv_nmos w=0.36u l=1u ng=3    $ minimum length has no overdrive at 0.6 V (ss, -20 C, 1.08 V), narrow for less charge on the released plate
xmp a off b vdd sg13_lv_pmos w=2.4u l=1u ng=3      $ carries the vref level
.ends trimdac_tg
