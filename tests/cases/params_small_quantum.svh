// Test case: seven quanta, one 3 % small.
defparam u_channel.Q0_PC = 0.44;
defparam u_channel.Q1_PC = 0.44;
defparam u_channel.Q2_PC = 0.4268;
defparam u_channel.Q3_PC = 0.44;
defparam u_channel.Q4_PC = 0.44;
defparam u_channel.Q5_PC = 0.44;
defparam u_channel.Q6_PC = 0.44;
defparam u_channel.VTH0_V = 0.75;
