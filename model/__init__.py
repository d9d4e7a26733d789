# Real-number model of the macro and its bench
