* no leaf cells: the stand-in redbiq is behavioural
