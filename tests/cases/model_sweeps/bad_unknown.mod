* A parameter that initra_lna does not have
.model flat initra_lna g_in=0.01 c_in=0 l_in=1 a_0=1 f_l=4e+09 q_l=0.01 f_h=4e+09 q_h=0.01 v_ip3=0.1 r_out=100 c_out=0 e_n=0 i_n=0 gain=2
