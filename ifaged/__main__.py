from ifaged.cli import main

main()
