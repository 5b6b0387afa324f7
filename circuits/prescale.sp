* Ring-phase prescaler

.subckt prescale VDD VSS CK EN CLR Q3 Q2 Q1 Q0 CARRY

* ring phase buffer
* minimum, the whole load on the ring phase
Nckinp clockb CK VDD VDD pmos_lvt nfin=1
Nckinn clockb CK VSS VSS nmos_lvt nfin=1
* fanout of four into the retiming clocks, the gate and the next inverter
Nckp clock clockb VDD VDD pmos_lvt nfin=2
Nckn clock clockb VSS VSS nmos_lvt nfin=2
* drives the other retiming clock, eight fins
Ncknp clockn clock VDD VDD pmos_lvt nfin=2
Ncknn clockn clock VSS VSS nmos_lvt nfin=2

* enable input, minimum
Neninp enableb EN VDD VDD pmos_lvt nfin=1
Neninn enableb EN VSS VSS nmos_lvt nfin=1
Nenp enable enableb VDD VDD pmos_lvt nfin=1
Nenn enable enableb VSS VSS nmos_lvt nfin=1
* clear input, drives the clear devices of every bit
Nclrinp clearb CLR VDD VDD pmos_lvt nfin=2
Nclrinn clearb CLR VSS VSS nmos_lvt nfin=2
Nclrp clear clearb VDD VDD pmos_lvt nfin=2
Nclrn clear clearb VSS VSS nmos_lvt nfin=2

* Retime EN twice on falling ring edges, so the gate below only ever changes while the clock is low.
* first retiming flip-flop
* master latch, open while clockn is low
* minimum transmission gate
Nsync1mgaten mastersync1 clock enable VSS nmos_lvt nfin=1
Nsync1mgatep mastersync1 clockn enable VDD pmos_lvt nfin=1
* minimum, drives the slave gate and keeper
Nsync1minvp masterbsync1 mastersync1 VDD VDD pmos_lvt nfin=1
Nsync1minvn masterbsync1 mastersync1 VSS VSS nmos_lvt nfin=1
* clocked keeper, so the gate never fights it
Nsync1mkeepp1 mastersync1high masterbsync1 VDD VDD pmos_lvt nfin=1
Nsync1mkeepp2 mastersync1 clock mastersync1high VDD pmos_lvt nfin=1
Nsync1mkeepn2 mastersync1 clockn mastersync1low VSS nmos_lvt nfin=1
Nsync1mkeepn1 mastersync1low masterbsync1 VSS VSS nmos_lvt nfin=1
* slave latch, open while clockn is high
* minimum transmission gate
Nsync1sgaten slavesync1 clockn masterbsync1 VSS nmos_lvt nfin=1
Nsync1sgatep slavesync1 clock masterbsync1 VDD pmos_lvt nfin=1
* drives the next inverter, the next stage's clock and its keeper
Nsync1sinvp slavebsync1 slavesync1 VDD VDD pmos_lvt nfin=2
Nsync1sinvn slavebsync1 slavesync1 VSS VSS nmos_lvt nfin=2
* clocked keeper
Nsync1skeepp1 slavesync1high slavebsync1 VDD VDD pmos_lvt nfin=1
Nsync1skeepp2 slavesync1 clockn slavesync1high VDD pmos_lvt nfin=1
Nsync1skeepn2 slavesync1 clock slavesync1low VSS nmos_lvt nfin=1
Nsync1skeepn1 slavesync1low slavebsync1 VSS VSS nmos_lvt nfin=1
* second retiming flip-flop, a whole ring cycle to resolve the first
* master latch, open while clockn is low
* minimum transmission gate
Nsync2mgaten mastersync2 clock slavebsync1 VSS nmos_lvt nfin=1
Nsync2mgatep mastersync2 clockn slavebsync1 VDD pmos_lvt nfin=1
* minimum, drives the slave gate and keeper
Nsync2minvp masterbsync2 mastersync2 VDD VDD pmos_lvt nfin=1
Nsync2minvn masterbsync2 mastersync2 VSS VSS nmos_lvt nfin=1
* clocked keeper, so the gate never fights it
Nsync2mkeepp1 mastersync2high masterbsync2 VDD VDD pmos_lvt nfin=1
Nsync2mkeepp2 mastersync2 clock mastersync2high VDD pmos_lvt nfin=1
Nsync2mkeepn2 mastersync2 clockn mastersync2low VSS nmos_lvt nfin=1
Nsync2mkeepn1 mastersync2low masterbsync2 VSS VSS nmos_lvt nfin=1
* slave latch, open while clockn is high
* minimum transmission gate
Nsync2sgaten slavesync2 clockn masterbsync2 VSS nmos_lvt nfin=1
Nsync2sgatep slavesync2 clock masterbsync2 VDD pmos_lvt nfin=1
* drives the next inverter, the next stage's clock and its keeper
Nsync2sinvp slavebsync2 slavesync2 VDD VDD pmos_lvt nfin=2
Nsync2sinvn slavebsync2 slavesync2 VSS VSS nmos_lvt nfin=2
* clocked keeper
Nsync2skeepp1 slavesync2high slavebsync2 VDD VDD pmos_lvt nfin=1
Nsync2skeepp2 slavesync2 clockn slavesync2high VDD pmos_lvt nfin=1
Nsync2skeepn2 slavesync2 clock slavesync2low VSS nmos_lvt nfin=1
Nsync2skeepn1 slavesync2low slavebsync2 VSS VSS nmos_lvt nfin=1

* open while retimed EN is high and CLR is low
* Clear closes the gate too, so bit 0 always sees its clock low while it is cleared.
Nopenp1 openmid slavesync2 VDD VDD pmos_lvt nfin=2
Nopenp2 open clear openmid VDD pmos_lvt nfin=2
Nopenn1 open slavesync2 VSS VSS nmos_lvt nfin=1
Nopenn2 open clear VSS VSS nmos_lvt nfin=1

* clock gate
* The ring edge drives the top device, nearest the output, and the stacked devices are widened.
Ngatep1 gateb clock VDD VDD pmos_lvt nfin=2
Ngatep2 gateb open VDD VDD pmos_lvt nfin=1
Ngaten1 gateb clock gatemid VSS nmos_lvt nfin=3
Ngaten2 gatemid open VSS VSS nmos_lvt nfin=3
* drives four fins of bit 0
Ngatep gate gateb VDD VDD pmos_lvt nfin=2
Ngaten gate gateb VSS VSS nmos_lvt nfin=2

* bit 0, toggled by the gated ring clock
* master latch, open while gate is low
* minimum transmission gate
Nbit0mgaten masterbit0 gateb nextbit0 VSS nmos_lvt nfin=1
Nbit0mgatep masterbit0 gate nextbit0 VDD pmos_lvt nfin=1
* minimum, drives the slave gate and keeper
Nbit0minvp masterbbit0 masterbit0 VDD VDD pmos_lvt nfin=1
Nbit0minvn masterbbit0 masterbit0 VSS VSS nmos_lvt nfin=1
* clocked keeper, so the gate never fights it
Nbit0mkeepp1 masterbit0high masterbbit0 VDD VDD pmos_lvt nfin=1
Nbit0mkeepp2 masterbit0 gateb masterbit0high VDD pmos_lvt nfin=1
Nbit0mkeepn2 masterbit0 gate masterbit0low VSS nmos_lvt nfin=1
Nbit0mkeepn1 masterbit0low masterbbit0 VSS VSS nmos_lvt nfin=1
* slave latch, open while gate is high
* minimum transmission gate
Nbit0sgaten slavebit0 gate masterbbit0 VSS nmos_lvt nfin=1
Nbit0sgatep slavebit0 gateb masterbbit0 VDD pmos_lvt nfin=1
* drives the next inverter, the next stage's clock and its keeper
Nbit0sinvp slavebbit0 slavebit0 VDD VDD pmos_lvt nfin=2
Nbit0sinvn slavebbit0 slavebit0 VSS VSS nmos_lvt nfin=2
* clocked keeper
Nbit0skeepp1 slavebit0high slavebbit0 VDD VDD pmos_lvt nfin=1
Nbit0skeepp2 slavebit0 gate slavebit0high VDD pmos_lvt nfin=1
Nbit0skeepn2 slavebit0 gateb slavebit0low VSS nmos_lvt nfin=1
Nbit0skeepn1 slavebit0low slavebbit0 VSS VSS nmos_lvt nfin=1
* third inversion of the toggle loop, also the next stage's clock
Nbit0nextp nextbit0 slavebbit0 VDD VDD pmos_lvt nfin=2
Nbit0nextn nextbit0 slavebbit0 VSS VSS nmos_lvt nfin=2
* clear, twice the keeper it overrides
* The gate holds the clock low, so the open master follows the slave.
Nclear0p slavebit0 clearb VDD VDD pmos_lvt nfin=2

* bit 1, toggled when bit 0 falls
* master latch, open while nextbit0 is low
* minimum transmission gate
Nbit1mgaten masterbit1 slavebbit0 nextbit1 VSS nmos_lvt nfin=1
Nbit1mgatep masterbit1 nextbit0 nextbit1 VDD pmos_lvt nfin=1
* minimum, drives the slave gate and keeper
Nbit1minvp masterbbit1 masterbit1 VDD VDD pmos_lvt nfin=1
Nbit1minvn masterbbit1 masterbit1 VSS VSS nmos_lvt nfin=1
* clocked keeper, so the gate never fights it
Nbit1mkeepp1 masterbit1high masterbbit1 VDD VDD pmos_lvt nfin=1
Nbit1mkeepp2 masterbit1 slavebbit0 masterbit1high VDD pmos_lvt nfin=1
Nbit1mkeepn2 masterbit1 nextbit0 masterbit1low VSS nmos_lvt nfin=1
Nbit1mkeepn1 masterbit1low masterbbit1 VSS VSS nmos_lvt nfin=1
* slave latch, open while nextbit0 is high
* minimum transmission gate
Nbit1sgaten slavebit1 nextbit0 masterbbit1 VSS nmos_lvt nfin=1
Nbit1sgatep slavebit1 slavebbit0 masterbbit1 VDD pmos_lvt nfin=1
* drives the next inverter, the next stage's clock and its keeper
Nbit1sinvp slavebbit1 slavebit1 VDD VDD pmos_lvt nfin=2
Nbit1sinvn slavebbit1 slavebit1 VSS VSS nmos_lvt nfin=2
* clocked keeper
Nbit1skeepp1 slavebit1high slavebbit1 VDD VDD pmos_lvt nfin=1
Nbit1skeepp2 slavebit1 nextbit0 slavebit1high VDD pmos_lvt nfin=1
Nbit1skeepn2 slavebit1 slavebbit0 slavebit1low VSS nmos_lvt nfin=1
Nbit1skeepn1 slavebit1low slavebbit1 VSS VSS nmos_lvt nfin=1
* third inversion of the toggle loop, also the next stage's clock
Nbit1nextp nextbit1 slavebbit1 VDD VDD pmos_lvt nfin=2
Nbit1nextn nextbit1 slavebbit1 VSS VSS nmos_lvt nfin=2
* clear, twice the keeper it overrides
* The clock of bit 1 is high during the clear, so the master is driven low and the open slave follows.
Nclear1n masterbit1 clear VSS VSS nmos_lvt nfin=2
Nclear1p slavebit1 clearb VDD VDD pmos_lvt nfin=2

* bit 2, toggled when bit 1 falls
* master latch, open while nextbit1 is low
* minimum transmission gate
Nbit2mgaten masterbit2 slavebbit1 nextbit2 VSS nmos_lvt nfin=1
Nbit2mgatep masterbit2 nextbit1 nextbit2 VDD pmos_lvt nfin=1
* minimum, drives the slave gate and keeper
Nbit2minvp masterbbit2 masterbit2 VDD VDD pmos_lvt nfin=1
Nbit2minvn masterbbit2 masterbit2 VSS VSS nmos_lvt nfin=1
* clocked keeper, so the gate never fights it
Nbit2mkeepp1 masterbit2high masterbbit2 VDD VDD pmos_lvt nfin=1
Nbit2mkeepp2 masterbit2 slavebbit1 masterbit2high VDD pmos_lvt nfin=1
Nbit2mkeepn2 masterbit2 nextbit1 masterbit2low VSS nmos_lvt nfin=1
Nbit2mkeepn1 masterbit2low masterbbit2 VSS VSS nmos_lvt nfin=1
* slave latch, open while nextbit1 is high
* minimum transmission gate
Nbit2sgaten slavebit2 nextbit1 masterbbit2 VSS nmos_lvt nfin=1
Nbit2sgatep slavebit2 slavebbit1 masterbbit2 VDD pmos_lvt nfin=1
* drives the next inverter, the next stage's clock and its keeper
Nbit2sinvp slavebbit2 slavebit2 VDD VDD pmos_lvt nfin=2
Nbit2sinvn slavebbit2 slavebit2 VSS VSS nmos_lvt nfin=2
* clocked keeper
Nbit2skeepp1 slavebit2high slavebbit2 VDD VDD pmos_lvt nfin=1
Nbit2skeepp2 slavebit2 nextbit1 slavebit2high VDD pmos_lvt nfin=1
Nbit2skeepn2 slavebit2 slavebbit1 slavebit2low VSS nmos_lvt nfin=1
Nbit2skeepn1 slavebit2low slavebbit2 VSS VSS nmos_lvt nfin=1
* third inversion of the toggle loop, also the next stage's clock
Nbit2nextp nextbit2 slavebbit2 VDD VDD pmos_lvt nfin=2
Nbit2nextn nextbit2 slavebbit2 VSS VSS nmos_lvt nfin=2
* clear, twice the keeper it overrides
* The clock of bit 2 is high during the clear, so the master is driven low and the open slave follows.
Nclear2n masterbit2 clear VSS VSS nmos_lvt nfin=2
Nclear2p slavebit2 clearb VDD VDD pmos_lvt nfin=2

* bit 3, toggled when bit 2 falls
* master latch, open while nextbit2 is low
* minimum transmission gate
Nbit3mgaten masterbit3 slavebbit2 nextbit3 VSS nmos_lvt nfin=1
Nbit3mgatep masterbit3 nextbit2 nextbit3 VDD pmos_lvt nfin=1
* minimum, drives the slave gate and keeper
Nbit3minvp masterbbit3 masterbit3 VDD VDD pmos_lvt nfin=1
Nbit3minvn masterbbit3 masterbit3 VSS VSS nmos_lvt nfin=1
* clocked keeper, so the gate never fights it
Nbit3mkeepp1 masterbit3high masterbbit3 VDD VDD pmos_lvt nfin=1
Nbit3mkeepp2 masterbit3 slavebbit2 masterbit3high VDD pmos_lvt nfin=1
Nbit3mkeepn2 masterbit3 nextbit2 masterbit3low VSS nmos_lvt nfin=1
Nbit3mkeepn1 masterbit3low masterbbit3 VSS VSS nmos_lvt nfin=1
* slave latch, open while nextbit2 is high
* minimum transmission gate
Nbit3sgaten slavebit3 nextbit2 masterbbit3 VSS nmos_lvt nfin=1
Nbit3sgatep slavebit3 slavebbit2 masterbbit3 VDD pmos_lvt nfin=1
* drives the next inverter, the next stage's clock and its keeper
Nbit3sinvp slavebbit3 slavebit3 VDD VDD pmos_lvt nfin=2
Nbit3sinvn slavebbit3 slavebit3 VSS VSS nmos_lvt nfin=2
* clocked keeper
Nbit3skeepp1 slavebit3high slavebbit3 VDD VDD pmos_lvt nfin=1
Nbit3skeepp2 slavebit3 nextbit2 slavebit3high VDD pmos_lvt nfin=1
Nbit3skeepn2 slavebit3 slavebbit2 slavebit3low VSS nmos_lvt nfin=1
Nbit3skeepn1 slavebit3low slavebbit3 VSS VSS nmos_lvt nfin=1
* third inversion of the toggle loop, also the next stage's clock
Nbit3nextp nextbit3 slavebbit3 VDD VDD pmos_lvt nfin=2
Nbit3nextn nextbit3 slavebbit3 VSS VSS nmos_lvt nfin=2
* clear, twice the keeper it overrides
* The clock of bit 3 is high during the clear, so the master is driven low and the open slave follows.
Nclear3n masterbit3 clear VSS VSS nmos_lvt nfin=2
Nclear3p slavebit3 clearb VDD VDD pmos_lvt nfin=2

* outputs, each a kit cell input and a wire to the logic
Nq0p Q0 nextbit0 VDD VDD pmos_lvt nfin=2
Nq0n Q0 nextbit0 VSS VSS nmos_lvt nfin=2
Nq1p Q1 nextbit1 VDD VDD pmos_lvt nfin=2
Nq1n Q1 nextbit1 VSS VSS nmos_lvt nfin=2
Nq2p Q2 nextbit2 VDD VDD pmos_lvt nfin=2
Nq2n Q2 nextbit2 VSS VSS nmos_lvt nfin=2
Nq3p Q3 nextbit3 VDD VDD pmos_lvt nfin=2
Nq3n Q3 nextbit3 VSS VSS nmos_lvt nfin=2
* CARRY rises when bit 3 falls, once every 16 counts
Ncarryp CARRY slavebbit3 VDD VDD pmos_lvt nfin=2
Ncarryn CARRY slavebbit3 VSS VSS nmos_lvt nfin=2

* wire loads
Cwclockb clockb VSS {cwire*wirescale}
Cwclock clock VSS {cwire*wirescale}
Cwclockn clockn VSS {cwire*wirescale}
Cwenableb enableb VSS {cwire*wirescale}
Cwenable enable VSS {cwire*wirescale}
Cwclearb clearb VSS {cwire*wirescale}
Cwclear clear VSS {cwire*wirescale}
Cwmastersync1 mastersync1 VSS {cwire*wirescale}
Cwmasterbsync1 masterbsync1 VSS {cwire*wirescale}
Cwslavesync1 slavesync1 VSS {cwire*wirescale}
Cwslavebsync1 slavebsync1 VSS {cwire*wirescale}
Cwmastersync1high mastersync1high VSS {cwire*wirescale}
Cwmastersync1low mastersync1low VSS {cwire*wirescale}
Cwslavesync1high slavesync1high VSS {cwire*wirescale}
Cwslavesync1low slavesync1low VSS {cwire*wirescale}
Cwmastersync2 mastersync2 VSS {cwire*wirescale}
Cwmasterbsync2 masterbsync2 VSS {cwire*wirescale}
Cwslavesync2 slavesync2 VSS {cwire*wirescale}
Cwslavebsync2 slavebsync2 VSS {cwire*wirescale}
Cwmastersync2high mastersync2high VSS {cwire*wirescale}
Cwmastersync2low mastersync2low VSS {cwire*wirescale}
Cwslavesync2high slavesync2high VSS {cwire*wirescale}
Cwslavesync2low slavesync2low VSS {cwire*wirescale}
Cwopenmid openmid VSS {cwire*wirescale}
Cwopen open VSS {cwire*wirescale}
Cwgateb gateb VSS {cwire*wirescale}
Cwgatemid gatemid VSS {cwire*wirescale}
Cwgate gate VSS {cwire*wirescale}
Cwmasterbit0 masterbit0 VSS {cwire*wirescale}
Cwmasterbbit0 masterbbit0 VSS {cwire*wirescale}
Cwslavebit0 slavebit0 VSS {cwire*wirescale}
Cwslavebbit0 slavebbit0 VSS {cwire*wirescale}
Cwmasterbit0high masterbit0high VSS {cwire*wirescale}
Cwmasterbit0low masterbit0low VSS {cwire*wirescale}
Cwslavebit0high slavebit0high VSS {cwire*wirescale}
Cwslavebit0low slavebit0low VSS {cwire*wirescale}
Cwnextbit0 nextbit0 VSS {cwire*wirescale}
Cwmasterbit1 masterbit1 VSS {cwire*wirescale}
Cwmasterbbit1 masterbbit1 VSS {cwire*wirescale}
Cwslavebit1 slavebit1 VSS {cwire*wirescale}
Cwslavebbit1 slavebbit1 VSS {cwire*wirescale}
Cwmasterbit1high masterbit1high VSS {cwire*wirescale}
Cwmasterbit1low masterbit1low VSS {cwire*wirescale}
Cwslavebit1high slavebit1high VSS {cwire*wirescale}
Cwslavebit1low slavebit1low VSS {cwire*wirescale}
Cwnextbit1 nextbit1 VSS {cwire*wirescale}
Cwmasterbit2 masterbit2 VSS {cwire*wirescale}
Cwmasterbbit2 masterbbit2 VSS {cwire*wirescale}
Cwslavebit2 slavebit2 VSS {cwire*wirescale}
Cwslavebbit2 slavebbit2 VSS {cwire*wirescale}
Cwmasterbit2high masterbit2high VSS {cwire*wirescale}
Cwmasterbit2low masterbit2low VSS {cwire*wirescale}
Cwslavebit2high slavebit2high VSS {cwire*wirescale}
Cwslavebit2low slavebit2low VSS {cwire*wirescale}
Cwnextbit2 nextbit2 VSS {cwire*wirescale}
Cwmasterbit3 masterbit3 VSS {cwire*wirescale}
Cwmasterbbit3 masterbbit3 VSS {cwire*wirescale}
Cwslavebit3 slavebit3 VSS {cwire*wirescale}
Cwslavebbit3 slavebbit3 VSS {cwire*wirescale}
Cwmasterbit3high masterbit3high VSS {cwire*wirescale}
Cwmasterbit3low masterbit3low VSS {cwire*wirescale}
Cwslavebit3high slavebit3high VSS {cwire*wirescale}
Cwslavebit3low slavebit3low VSS {cwire*wirescale}
Cwnextbit3 nextbit3 VSS {cwire*wirescale}
CwQ3 Q3 VSS {cwire*wirescale}
CwQ2 Q2 VSS {cwire*wirescale}
CwQ1 Q1 VSS {cwire*wirescale}
CwQ0 Q0 VSS {cwire*wirescale}
CwCARRY CARRY VSS {cwire*wirescale}

.ends prescale
