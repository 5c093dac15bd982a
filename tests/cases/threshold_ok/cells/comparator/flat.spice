* extracted core (stand-in)
