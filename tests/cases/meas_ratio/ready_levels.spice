* READY and the logic supply as the ratio deck's fixture sets them, READY at .param ready_level (V); the logic at 1.8 V
Vready ready 0 {ready_level}
Vlogic vlogic 0 1.8
