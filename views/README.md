Views of sar8 that other tools read: LEF abstract, Verilog model and xschem symbol. None is built yet.
