* tgate_in, input of the sign-off report case
