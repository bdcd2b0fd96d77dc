from sevit.cli import main

raise SystemExit(main())
